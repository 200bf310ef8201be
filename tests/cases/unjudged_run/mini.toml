# Test input for tools/unjudged_rows.py: four rows, the first judged by
# signoff before its spec check stopped, the rest only tabled.
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "row_a"
figure = "bench.a"
max = 1
unit = "V"
about = "first row, judged"

[[spec]]
name = "row_b"
figure = "bench.b"
max = 1
unit = "V"
about = "second row, met"

[[spec]]
name = "row_c"
figure = "bench.c"
max = 1
unit = "V"
about = "third row, missed"

[[spec]]
name = "row_d"
figure = "bench.d"
max = 1
unit = "V"
stretch = true
about = "fourth row, a stretch | missed"
