# cieda.citime's test configuration: a command bench and a deck bench with rows and shares, a
# bench with no row and no share, and one fault (tests/test_citime.py)
include = ["signoff/cieda.limits.toml"]

[[bench]]
name = "line"
# CI share: 5 core-minutes
command = "build/venv/bin/python -m cieda.timed benches/line.py"

[[bench]]
name = "vwin"
deck = "benches/vwin.sp"
# CI share: 0.5 core-minutes

[[bench]]
name = "pump"
command = "build/venv/bin/python -m cieda.timed benches/pump.py"

[[spec]]
name = "accept_margin_high"
figure = "vwin.accept_margin_hi_mv"
min = 20

# ---- Faults ----
# CI share of the faults: 1 core-minutes

[[fault]]
name = "slip"
patch = "tests/faults/slip.patch"
fails = "spec:accept_margin_high"
