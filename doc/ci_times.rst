CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from two runs of ``.ci/run`` on clean clones of commit bde2e9c with an empty HOME, on 2026-12-22, on this project's machine: one on all of its cores (``nproc`` gave 8) and one under ``taskset -c 0,1``, the two cores that CI has. The venv was built from PyPI with no pip cache. Both ended with SIGNOFF PASS.

=========================== ======== ========= ==============================================
step                        8 cores  2 cores   contents
                            (s)      (s)
=========================== ======== ========= ==============================================
install                     21       24        apt check (nothing missing), venv, pinned packages
build                       3        3         four leaf-cell layouts (``make layout``)
fit                         40       131       extraction of ``rp_cfly_2x2``, 14 fit runs and
                                               7 energy runs (``make fit``)
size and netlist            3        2         ``make size netlist``
pump layout                 5        6         ``make pump``: the GDS and its picture
pytest                      32       38        171 cases and 7 listed misses
signoff pump                324      1100      the whole ``signoff run signoff/pump.toml``
\  drc, lvs, pex            6        11        four leaf cells and ``tree_pump``
\  spec                     276      1021      on the extracted netlist: tran (54 runs),
                                               stretch (7), wsweep (7), model (1)
\  faults                   47       79        four entries, each rebuilt and checked
total                       428      1304      wall time of ``.ci/run``
=========================== ======== ========= ==============================================

One tran run of the schematic takes 8.0 s on one thread and one wsweep process 157 s (``doc/benches.rst``). On eight cores the spec check took 276 s on the extracted netlist against 239 s on the schematic (commit 196a6c9). On two cores the whole CI took 21.7 minutes, against the 60 that CI allows; the pump's signoff took 18.3 of them, against the plan's 15 for its checks and 10 for its faults. The oscillator is not built, and its configuration will add to the total.
