# Two rows as the configurations write them, for tests/test_results_table.py.
[[spec]]
name = "held_tt"
about = "Whole circuit at typical: held output within 0.2% of its own final value 8.5 ns into the hold"
figure = "tran.settle_err_pct"
max = 0.2

[[spec]]
name = "gain_error"
about = "Closed-loop gain error, untrimmed"
figure = "tran.gain_err_pct"
max = 6
