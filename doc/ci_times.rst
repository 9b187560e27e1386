CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from two runs of ``.ci/run`` on clean clones of commit 196a6c9 with an empty HOME, on 2026-12-22, on this project's machine: one on all of its cores (``nproc`` gave 8) and one under ``taskset -c 0,1``, the two cores that CI has. The venv was built from PyPI with no pip cache.

=========================== ======== ========= ==============================================
step                        8 cores  2 cores   contents
                            (s)      (s)
=========================== ======== ========= ==============================================
install                     20       20        apt check (nothing missing), venv, pinned packages
build                       3        4         four leaf-cell layouts (``make layout``)
fit                         38       122       extraction of ``rp_cfly_2x2``, 14 fit runs and
                                               7 energy runs (``make fit``)
size and netlist            3        3         ``make size netlist``
pytest                      33       28        166 cases and 7 listed misses
signoff pump                258      937       the whole ``signoff run signoff/pump.toml``
\  drc, lvs, pex            6        31        four leaf cells
\  spec                     239      892       tran (54 runs), stretch (7), wsweep (7), model (1),
                                               all on the schematic
\  faults                   18       45        backend_switch_tenth: rebuild and 7 tran runs
total                       355      1114      wall time of ``.ci/run``
=========================== ======== ========= ==============================================

One tran run of the schematic takes 8.0 s on one thread and one wsweep process 157 s (``doc/benches.rst``). The spec check is then about 38 CPU-minutes, of which wsweep is 18 and tran 7. On two cores the pump's signoff took 15.6 minutes, against the plan's 15 for its checks and 10 for its faults, and the whole CI 18.6 minutes against the 60 that CI allows. The layout, its extraction and the faults that need it are not built yet, and an extracted netlist will run slower.
