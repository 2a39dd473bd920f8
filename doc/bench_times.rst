Bench times
===========

The table gives the core time of every bench run of the whole sign-off run of commit 6406744,
made by ``.ci/run`` in a clean clone with an empty HOME on an 8-core machine. Every run is one
single-threaded ngspice process (or a command that runs them one after another), so the span
of its run folder is its core time. The run took 38 minutes of wall time, of which signoff's
spec check took 2325 s, and pytest and the builds under a minute.

.. include:: bench_times_table.rst

The total, 229 core-minutes, is above the 200 core-minute budget of the plan. The offset bench
takes most of it: 24 runs (8 mismatch samples at three corners) of about 6 minutes, each with
a two-code trim run, a check run, a run at the corner and a run at bin 2. frame16 is the
longest single run, at 20 minutes, because it simulates 16 symbols of 2 us. On a 2-core
machine the same run would take about two hours, which is at the limit of CI's time.
