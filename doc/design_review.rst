Design review cases that held for the plan
==========================================

The cases of the plan's second review that held for GUASH as built, each briefly, with what now answers it.
The project's review table (doc/design_review.rst) holds every review finding with its run.

1. A dead start-up could pass the start-up row
----------------------------------------------

Held. The start-up row compares VCTRL only with its own final value. A loop that sits with both outputs at a
rail in both phases charge-shares VCTRL towards VCMI and then stays there. VCTRL is then steady, the mean of
cycles 100-119 agrees with that of cycles 80-99, and ``settle_cycles`` reads about 0. The other benches start
from a set state and would not notice. So a chip that never started could have met every row.

Fix: the ``startup`` bench now goes on after cycle 120 and holds a known input of each polarity. The circuit
must hold them with a signed gain within 6 % of +1 (own row ``startup_alive_gain``) and an output common mode
within 30 mV of VCMI (own row ``startup_alive_cm``). The measurement's tests include a dead circuit (no
differential output, common mode at a rail), which reads 100 % gain error, and an inverting one.

In the first whole run, the common-mode row also caught a live circuit's real fault: the hold common mode was
-36 mV at ff_hot. The bottom-plate switches were resized for charge balance (doc/failures.md, 5).
