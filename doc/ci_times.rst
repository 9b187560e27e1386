CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from runs of ``.ci/run`` on a clean clone with an empty HOME on this project's machine (8 cores). The run of commit ef2f938 (2026-12-23) used all eight cores. The run of commit 813389b (2026-12-23) ran under ``taskset -c 0,1``, the two cores that CI has, while the settling study and the crossing runs used cores 2 to 7, and the run of commit bde2e9c (2026-12-22) ran on two cores and extracted capacitance only. The venv was built from PyPI with no pip cache. Every run ended with SIGNOFF PASS, the first two with ``parasitics = "rc"`` on ``tree_pump``. The layout and the benches that take the time are the same in ef2f938 and 813389b, so the two-core figures of 813389b still stand for CI on two cores.

=========================== ========= ========= ========= ==============================================
step                        8 cores,  2 cores,  2 cores,  contents
                            ef2f938   813389b   bde2e9c
                            (s)       (s)       (s)
=========================== ========= ========= ========= ==============================================
install                     19        20        24        apt check (nothing missing), venv, pinned packages
build                       3         3         3         four leaf-cell layouts (``make layout``)
fit                         38        117       131       extraction of ``rp_cfly_2x2``, 14 fit runs and
                                                          7 energy runs (``make fit``)
size and netlist            1         2         2         ``make size netlist``
pump layout                 5         4         6         ``make pump``: the GDS and its picture
pytest                      33        31        38        209, 196 and 171 cases, and 7 listed misses
signoff pump                387       1306      1100      the whole ``signoff run signoff/pump.toml``
\  drc, lvs, pex            7         10        11        four leaf cells and ``tree_pump``
\  spec                     308       1169      1021      on the extracted netlist: tran (54 runs),
                                                          stretch (7), wsweep (7 benches of 8 runs),
                                                          model (1)
\  faults                   78        136       79        four entries, each rebuilt and checked
total                       486       1483      1304      wall time of ``.ci/run``
=========================== ========= ========= ========= ==============================================

At commit 813389b the whole CI took 24.7 minutes on two cores, against the 60 that CI allows, and the pump's signoff 21.8 of them. The rc netlist holds 2,480 resistors. What brought it back near the capacitance-only time: the KLU solver in every ngspice run (``[spice] options = "klu"``), which took an rc tran run from 79 to 19 s; the tran window cut from 2 to 1.6 us on the settling study; and each wsweep pump in its own run, 135 s for the eight at tt against 437 s in one matrix (Benches, Settling and Cost). The faults took longer because two entries rebuild and simulate the rc pump. The oscillator is not built, and its configuration will add to the total: 35 minutes are left for it.
