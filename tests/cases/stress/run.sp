SOA counter case: one follower driven past its Vce limit
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.include cells.spice
.option warn=1 maxwarns=1000

VCC vcc 0 pwl(0 0 1n 2.5 2n 2.5 3n 0.5)
VB bias 0 0.8
VEM em 0 pwl(0 0 4n 0 5n 2.0 6n 0)
X1 vcc bias em 0 pair
.tran 10p 7n
.control
set wr_singlescale
set wr_vecnames
run
wrdata stress.txt all
.endc
.end
