Search at the bridge's trim codes
=================================

This file is written by benches/sweep.py (``make search-trim-codes``) when the sweep completes. The
sweep runs the whole-circuit search bench at fast_hot with the bridge's trim codes 0 and 15, the largest
imbalance currents through the tap short either way, and compares the codes that the search finds.

The one attempt so far, on 2026-12-19 with ``python3 benches/sweep.py search-trim-codes -j 2``, was
stopped after 27 minutes of CPU a run, before either search had finished. A whole-circuit run takes over
an hour of CPU (doc/failures.rst, item 8), and the whole-circuit search bench at fast_hot has also
stopped with "timestep too small" at a clock edge (item 9). There is no result yet.
