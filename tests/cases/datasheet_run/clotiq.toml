# a small configuration for tests/test_datasheet_table.py
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[spec]]
name = "dnl"
figure = "transfer.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 2
about = "Worst |DNL|, mismatch"

[[spec]]
name = "psrr_100k"
figure = "psrr.rejection_100k_db"
min = 30
unit = "dB"
about = "Supply rejection, 100 kHz"

[[spec]]
name = "power"
figure = "power.avdd_mw"
max = 1.6
unit = "mW"
corners = ["tt"]
about = "Analog-supply power"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 23
unit = "dB"
about = "SNDR (model)"

[[spec]]
name = "encoder_errors"
figure = "encoder_bench.errors"
max = 0
unit = "cases"
corners = ["tt"]
about = "Encoder errors"

[[spec]]
name = "sndr_transistor"
figure = "sine.sndr_db"
min = 23
unit = "dB"
about = "SNDR of the whole converter"
