HUTCAL design failures
======================

Each failure met during the design is noted here with its cause and fix, newest last.

1 Half-step source of the wrong sign
------------------------------------

A behavioural run of the search logic in ngspice's d_cosim, with a comparator that saw a 1.234 mV
offset plus half a step, ended at code 46 with -62 uV left instead of code 47 with +10 uV. The search
keeps the largest code whose output is not positive, so a half step that adds to the offset moves the
result down by one. The half-unit source now lowers the input-referred offset by half a step while
SEARCH is high, and the same run ends at code 47.
