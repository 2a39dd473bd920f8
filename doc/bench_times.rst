Bench times
===========

The whole CI run of commit 61f21e0 (``.ci/run`` in a clean clone with an empty HOME, on an
8-core machine) took 72 minutes of wall time and 430 core-minutes of CPU time (25,678 s user
and 109 s system, measured by ``/usr/bin/time`` around ``.ci/run``). Two other simulations of
this work shared the machine for its first 20 minutes. signoff's spec check of
``signoff/lufdex.toml`` took 4141 s, its planted fault 50 s, and the whole of
``signoff/lufdex_mult.toml`` about 2.5 minutes.

This is more than twice the 200 core-minute budget and the 30-minute aim, and on a 2-core
machine the run would take about 3.6 hours, beyond CI's 120 minutes. It is listed in
``signoff/pending``. The table below gives the span of every run folder of the channel
configuration, which with eight runs sharing the machine is longer than each run's own CPU
time. The offset benches dominate: 24 runs at 8 points and 6 at 16 points.

.. include:: bench_times_table.rst

The drawn multiplier's bench, ``mult_settle``, took 5 core-minutes over its three corners.
