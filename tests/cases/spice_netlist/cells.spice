* two cells in the kit's port order, for the netlist writer's tests
.subckt inv Y A VDD VSS
.ends inv
.subckt dff Q CLK D RESET_B VDD VSS
.ends dff
