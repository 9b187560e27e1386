CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from one run of ``.ci/run`` on a clean clone of commit ba5cb77 with an empty HOME, on 2026-12-22, on this project's machine (``nproc`` gave 8). The venv was built from PyPI with no pip cache. The two-core column repeats a step in the same clone under ``taskset -c 0,1``: ``make fit`` and pytest on commit a91b9d7, whose fit and tests took the same time, and the whole ``signoff run`` on ba5cb77.

=========================== ========= ========== ==============================================
step                        time (s)  two cores  contents
=========================== ========= ========== ==============================================
install                     23                   apt check (nothing missing), venv, pinned packages
build                       3                    four leaf-cell layouts (``make layout``)
fit                         40        115        extraction of ``rp_cfly_2x2``, 14 fit runs and
                                                 7 energy runs (``make fit``)
size and netlist            3                    ``make size netlist``
pytest                      28        26         154 cases and 7 listed misses
signoff pump                63        254        the whole ``signoff run signoff/pump.toml``
\  drc                      4                    KLayout deck and Magic's full rules, four cells
\  lvs                      1                    Magic extraction and Netgen, four cells
\  pex                      1                    Magic extraction with coupling capacitance
\  spec                     63                   tran on the schematic: 7 corners, 7 at V_ph 0.3 V
                                                 and 40 mismatch samples at tt, 54 runs
total                       160                  wall time of ``.ci/run``
=========================== ========= ========== ==============================================

A tran run of the schematic takes about 14 s on one thread, so the 54 runs take about 8 CPU-minutes. On two cores the whole CI comes to about 7 minutes, against the 60 that CI allows. The wsweep, model and stretch benches, the layout and the faults are not built yet, and the plan's budgets of 15 minutes for the pump's signoff and 10 for its faults are not yet tested.
