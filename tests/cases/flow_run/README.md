A hand-written imitation of the reports that the stock flow writes for guash_seq (flow/run.sh), with known
figures, for tests/test_flow_figures.py. Only the lines and metrics that scripts/flow_figures.py reads are
kept. Expected: violations = 9 (routing DRC 2, antenna pins 2, GDS DRC 3, max slew 1, setup endpoints 1),
worst_slack_ns = -0.0512 (setup at slow), die 51.265 x 40.000 um.
