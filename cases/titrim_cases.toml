# The sign-off configuration with two whole-circuit cases added. Not a sign-off: make cases runs each once at
# typical, outside CI, because each is a 40-cycle whole-circuit run.
include = "signoff/titrim.toml"

[[bench]]
name = "nyquist_case"
deck = "benches/nyquist_case.sp"
post = "python3 benches/case_window.py nyquist_case.txt 0.5e-6 32 3.7e-6 3.93e-6 --inputs"
minutes = 40

[[bench]]
name = "overrange_case"
deck = "benches/overrange_case.sp"
post = "python3 benches/case_window.py overrange_case.txt 0.5e-6 32 3.7e-6 3.93e-6"
minutes = 40
