# cieda.citime's test configuration: the included rows
[[spec]]
name = "range_low"
figure = "line.fout_low_ghz"
max = 2.4
