# hand-made wrdata records

[good]
file = "record_good.txt"
rows = 10
first_input = 0.0
last_output = 0.1764
named_output = "V(TAIL)"
named_last = 0.452

[[broken]]
file = "record_nan.txt"
line = 7
message = "not a finite number"

[[broken]]
file = "record_inf.txt"
line = 9
message = "not a finite number"

[[broken]]
file = "record_backwards.txt"
line = 8
message = "goes back"

[[broken]]
file = "record_token.txt"
line = 5
message = "is not a number"

[[broken]]
file = "record_cut.txt"
line = 11
message = "2 values"

[[broken]]
file = "record_no_header.txt"
line = 1
message = "no header"

[[broken]]
file = "record_columns.txt"
line = 1
message = "2 columns"

[[broken]]
file = "record_scales.txt"
line = 1
message = "wr_singlescale"

[[broken]]
file = "record_short.txt"
message = "4 time points"

[[broken]]
file = "record_missing.txt"
message = "no such record"

[[broken]]
file = "record_empty.txt"
message = "empty record"

[[broken]]
file = "record_header_only.txt"
message = "0 time points"
