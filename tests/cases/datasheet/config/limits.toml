include = "tests/cases/datasheet/config/corners.toml"
kind = "models"

[models]
no_liberty = "no Liberty view"

# MAIN FUNCTION
[[spec]]
name = "function"
about = "VREF after start-up, every corner"
figure = "function.vref_mv"
min = 350
max = 650
unit = "mV"

[[spec]]
name = "tc"
about = "Temperature coefficient, box method, 0 to 70 C at 1.8 V"
figure = "tc.tc_ppm"
max = 60
unit = "ppm/C"
at = {vdd = 1.8}

[[spec]]
name = "tc_typical"
about = "Temperature coefficient at typical (stretch)"
figure = "tc.tc_ppm"
max = 25
unit = "ppm/C"
at = {vdd = 1.8}
corners = ["tt"]
stretch = true

[[spec]]
name = "test_pin"
about = "Test pin against the selected node"
figure = "testmode.pin_error_mv"
max = 5
unit = "mV"

[[spec]]
name = "buffer_stability"
about = "Test buffer loop phase margin, each selected node"
figure = "buffer_loop.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_agreement"
about = "SystemVerilog model VREF against the extracted circuit"
figure = "model.vref_error_mv"
max = 1
unit = "mV"
