GUASH design review table
========================

One table for every finding of GUASH's design reviews, each with its failing case, its severity, the fix and
the run that covers it. The findings come from four rounds:

- the review of the plan (ordinary operation O1-O5, limits and mode changes L1-L5, budgets B1-B5);
- the review of the revised plan after the first circuit (R1-R5);
- the second review of the first circuit (S1);
- the review of the first circuit at the corners (C1-C7).

Severity: **high**, a row or the product's function fails or a fault ships unseen; **medium**, a margin or a
budget is missed, or a check can judge the wrong state; **low**, the documents or the benches' form.

Runs are ``signoff sim signoff/guash.toml BENCH --corner C`` unless said; "whole run" is ``signoff run
signoff/guash.toml`` in ``.ci/run`` on a clean clone, whose figures the README's results table gives.
Each figure says whether it comes from the schematic or from the extracted core (the drawn ``guash_core``
extracted with capacitance, which every bench of ``signoff/guash.toml`` simulates since the core was drawn).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Run that covers it, and its result
@@ROWS@@

Self-test coverage run
----------------------

``make coverage`` (``scripts/selftest_coverage.sh``) runs the ``selftest`` bench on one copy of the project per
case, the broken ones made by the deliberate test patches ``tests/faults/selftest_*.patch``. It is outside CI;
a miss is listed here and in ``signoff/pending`` and fails nothing. Last run: at tt, on the schematic, at the
commit before the core was drawn (d68799a).

=============================== ======== ======= ========= ================== ===========
case                            expected pass_ok done_seen VCTRL at TEST (mV) result
=============================== ======== ======= ========= ================== ===========
good                            PASS     1       1         958.23             as expected
dead_amp (both VCRs off)        FAIL     0       1         941.74             as expected
inverted_step                   FAIL     0       1         958.23             as expected
nmos_vcr_off                    FAIL     1       1         1095.3             miss
no_step                         FAIL     0       1         958.22             as expected
open_ccm (one of two)           FAIL     1       1         952.31             miss
vctrl_at_vcmi (1 ohm short)     FAIL     1       1         846.57             miss
vctrl_at_vss (1 ohm short)      FAIL     0       1         0.00026            as expected
=============================== ======== ======= ========= ================== ===========

The misses: with the NMOS VCR off the amplifier still holds the step with a gain of 0.78 (``tran`` on that
copy: gain error 22 %, output CM 0.62 V high), above the size check's threshold, and the self-test has no
common-mode check; one open CMFB capacitor leaves the other to run the loop; VCTRL shorted to VCMI moves the
trip point but the amplifier still works at tt. The self-test's size window, common-mode check and VCTRL
recovery test that close them (design review R3, R4) come with the self-test work that follows the drawn core;
the coverage at the other corners and mismatch samples is not run yet.
