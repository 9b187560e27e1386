CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from one run of ``.ci/run`` on a clean clone of commit 813389b with an empty HOME, on 2026-12-23, under ``taskset -c 0,1``, the two cores that CI has, on this project's machine (8 cores). The venv was built from PyPI with no pip cache. The run ended with SIGNOFF PASS, with ``parasitics = "rc"`` on ``tree_pump``. While its signoff ran, the settling study and the crossing runs used cores 2 to 7 of the same machine. Beside it stands the two-core run of commit bde2e9c (2026-12-22), which extracted capacitance only. On all eight cores, a clean clone of commit 3187ba3 (the same layout and benches) ran ``.ci/run`` in 460 s, its signoff in 366 s (spec 285 s, faults 79 s), with SIGNOFF PASS.

=========================== ========= ========= ==============================================
step                        2 cores,  2 cores,  contents
                            813389b   bde2e9c
                            (s)       (s)
=========================== ========= ========= ==============================================
install                     20        24        apt check (nothing missing), venv, pinned packages
build                       3         3         four leaf-cell layouts (``make layout``)
fit                         117       131       extraction of ``rp_cfly_2x2``, 14 fit runs and
                                                7 energy runs (``make fit``)
size and netlist            2         2         ``make size netlist``
pump layout                 4         6         ``make pump``: the GDS and its picture
pytest                      31        38        196 cases and 7 listed misses (171 and 7 before)
signoff pump                1306      1100      the whole ``signoff run signoff/pump.toml``
\  drc, lvs, pex            10        11        four leaf cells and ``tree_pump``
\  spec                     1169      1021      on the extracted netlist: tran (54 runs),
                                                stretch (7), wsweep (7 benches of 8 runs),
                                                model (1)
\  faults                   136       79        four entries, each rebuilt and checked
total                       1483      1304      wall time of ``.ci/run``
=========================== ========= ========= ==============================================

The whole CI took 24.7 minutes on two cores, against the 60 that CI allows, and the pump's signoff 21.8 of them. The rc netlist holds 2,480 resistors. What brought it back near the capacitance-only time: the KLU solver in every ngspice run (``[spice] options = "klu"``), which took an rc tran run from 79 to 19 s; the tran window cut from 2 to 1.6 us on the settling study; and each wsweep pump in its own run, 135 s for the eight at tt against 437 s in one matrix (``doc/benches.rst``, Settling and Cost). The faults took longer because two entries rebuild and simulate the rc pump. The oscillator is not built, and its configuration will add to the total: 35 minutes are left for it.
