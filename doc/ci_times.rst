CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from runs of ``.ci/run`` on a clean clone with an empty HOME on this project's machine (8 cores), all of commit 04129d9 (2026-12-23) but the last column. One run used all eight cores, the other ran under ``taskset -c 0,1``, the two cores that CI has, while nothing else ran on them. The run of commit 813389b (2026-12-23, two cores) is kept beside them for the step that grew. The venv was built from PyPI with no pip cache. Every run ended with SIGNOFF PASS with ``parasitics = "rc"`` on ``tree_pump``.

=========================== ========= ========= ========= ==============================================
step                        8 cores,  2 cores,  2 cores,  contents
                            04129d9   04129d9   813389b
                            (s)       (s)       (s)
=========================== ========= ========= ========= ==============================================
install                     18        18        20        apt check (nothing missing), venv, pinned packages
build                       3         3         3         four leaf-cell layouts (``make layout``)
fit                         95        338       117       extraction of ``rp_cfly_2x2``, 14 fit runs and
                                                          7 energy runs at a 20 ps step (``make fit``)
size and netlist            122       119       2         both sizing passes, the first pass's netlist,
                                                          layout and extraction (``make size netlist``)
pump layout                 34        33        4         ``make pump``: the GDS, its picture, and
                                                          ``rudder check`` (extraction and one tran)
pytest                      94        89        31        313 cases and 1 listed miss (196 and 7 at
                                                          813389b), one of them a whole second pass
signoff pump                686       1947      1306      the whole ``signoff run signoff/pump.toml``
\  drc, lvs, pex            7         10        10        four leaf cells and ``tree_pump``
\  spec                     425       1615      1169      on the extracted netlist: tran (54 runs),
                                                          stretch (7), wsweep (7 benches of 8 runs),
                                                          model (1)
\  faults                   260       332       136       four entries; backend_switch_tenth rebuilds
                                                          through both sizing passes
total                       1052      2547      1483      sum of the steps
=========================== ========= ========= ========= ==============================================

On two cores the whole CI took 42.5 minutes, against the 60 that CI allows, and the pump's signoff 32.5 of them, over the 25 that the plan's budget gives the pump's sign-off and faults. The spec check grew with the flying capacitors (38 units a capacitor against 21), which make each tran run of the rc netlist longer. The fit doubled on two cores with the 20 ps step of the energy deck. The sizing's two passes take about a minute each and run on one core, so they cost the same on two cores as on eight. The oscillator is not built, and its configuration will add to the total: 17.5 minutes are left for it under the 60 that CI allows, and under the 45 that the oscillator's own issue aims at only 2.5.

The clean-clone run of commit 634427a (2026-12-23, eight cores, empty HOME) ended with SIGNOFF PASS after 3,503 s: install 29, build 5, fit 377, size and netlist 263, pump layout 88, pytest 394 (343 cases and 4 listed misses) and signoff pump 2,347 s (drc, lvs and pex 16, spec 1,709, faults 637). The machine ran slower that day than in the runs above: the tran deck on the rc extraction of commit 57b94ef at ss, −20 °C took 99 s alone on one thread, where a run of that netlist took about 27 CPU-seconds at 04129d9, and the old code's first sizing pass took 82 s against 40.8 s. The run's times are therefore not set beside the others, and no two-core run was made. Of what the commit itself adds, pytest holds the back-end cuts of the signed design (three layouts, extractions and tran runs at ss, −20 °C in one fixture, 80 to 110 s on eight cores), and each sizing pass tries more candidates on the new plate term (118 s against 82 s for the first pass on the same machine).

The clean-clone run of commit 0870e93 (2026-12-24, eight cores, empty HOME) ended with SIGNOFF PASS after 2,482 s: install 25, build 4, fit 154, size and netlist 454, pump layout 58, pytest 321 (362 cases and 6 listed misses) and signoff pump 1,440 s (drc, lvs and pex 13, spec 842, faults 596). Studies of the same session ran beside it on the same cores for most of its length, so its times stand above what the machine gives alone. Its size step grew with the C_bs side that the search climbs, and the second pass read the wiring once for each width set and unit count; Sizing, Two passes gives the pass times after the repair that followed.
