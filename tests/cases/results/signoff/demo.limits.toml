# Corners and rows for the results table tests
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "thd"
about = "THD at 1 GHz"
figure = "capture.thd_dbc"
unit = "dBc"
max = -50
at = {fin = 1e9}

[[spec]]
name = "power"
about = "Active power"
figure = "capture.power_mw"
unit = "mW"
max = 80
at = {fin = 1e9, vin = [0.1, 0.5]}

[[spec]]
name = "logic_bench"
about = "Control logic: failures of the self-checking bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "event-driven RTL simulation"

[[spec]]
name = "model_agreement"
about = "Model against the transistors"
figure = "model.thd_error_db"
unit = "dB"
max = 3
corners = ["tt"]
reason = "agreement at the typical corner"
