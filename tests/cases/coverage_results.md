| case | expected | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| good | PASS | PASS | PASS | PASS |
| dead_amp | FAIL | FAIL | FAIL | FAIL |
| open_ccm | FAIL | FAIL | PASS | FAIL |
| no_step | FAIL | FAIL | FAIL | no DONE |
| vctrl_at_vss | FAIL | no result | FAIL | FAIL |
| guash_amp/XM1:d_open | FAIL | FAIL | FAIL | FAIL |
| guash_amp/XM1:ds_short | FAIL | FAIL | PASS | FAIL |
| guash_cmfb/XCCMP:open | FAIL | PASS | PASS | PASS |
| guash_cmfb/XCCMP:short | FAIL | FAIL | FAIL | no result |
| guash_core/XXCSA:short | FAIL | FAIL | FAIL | FAIL |
| guash_core/XXCSB:open | FAIL | FAIL | FAIL | no DONE |
| guash_core/XXCNA:short | FAIL | FAIL | FAIL | FAIL |
| guash_core/XXCNB:open | FAIL | FAIL | FAIL | PASS |
