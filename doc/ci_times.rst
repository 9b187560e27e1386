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

Runs after the sizing repairs
-----------------------------

Clean-clone runs of ``.ci/run`` with an empty HOME, each ending with SIGNOFF PASS, nothing else running on the cores they had. values.csv of commit 9fd3cad equals that of 0870e93 figure by figure (``cmp`` of the two files), and so does the sizing record, so no figure of this repair moved.

=========================== ========= ============ ==============================================
step                        8 cores,  2 cores,     contents
                            9fd3cad   3fe351d
                            (s)       (s)
=========================== ========= ============ ==============================================
install                     21        26           apt check (nothing missing), venv, pinned packages
build                       4         5            four leaf-cell layouts
fit                         121       466          14 fit runs and 7 energy runs
size and netlist            94        108          both sizing passes, the first layout and its
                                                   extraction
pump layout                 47        48           the GDS, its picture and ``rudder check``
pytest                      139       166          366 cases and 7 listed misses
signoff pump                1028      3280         ``signoff run signoff/pump.toml``
\  drc, lvs, pex            9         12
\  spec                     738       2923         118 runs of the rc netlist
\  faults                   289       356          four entries
total                       1454      4099         sum of the steps
=========================== ========= ============ ==============================================

The two-core run went under ``taskset -c 0,1``; 3fe351d differs from 9fd3cad only in how the kept switch terms are found and two help texts, and its values.csv is the same to the byte. On two cores the whole CI took 68.3 minutes, over the 60 that CI allows, and the pump's sign-off 54.7 of them, over the plan's 25 for the pump's sign-off and faults. The plan's targets for this repair on two cores are missed: the build (install to pump layout) took 10.9 minutes against 8, most of it the fit (466 s); the spec check 48.7 minutes against 14; the faults 5.9 minutes against 5. The sizing's share fell from 454 s at 0870e93 to 108 s. Each of the 118 rc runs of the spec check costs about 25 CPU-seconds here, and this repair did not halve it (Attempts to halve a run). The machine's speed differs between days: the tran deck at ss, −20 °C on one thread took 27 s at 04129d9 and 99 s in the run of 634427a, so the columns of different days are not set against each other.

Runs with the hand-over views
-----------------------------

Clean-clone runs of ``.ci/run`` with an empty HOME, each ending with SIGNOFF PASS. The eight-core run of 054d528 shared the machine only with short tests, and that of 199a2e7 with nothing. The two-core run of 785facb went under ``taskset -c 0,1``, with nothing else on those two cores and schematic studies of one or two ngspice runs at a time on others. 199a2e7 adds the datasheet, its generator, the fault ``va_half_rssl`` and one change to an exception's class to 054d528, and 785facb adds the oscillator's passives table and its tests to the datasheet of 2d3de8a; values.csv of 785facb equals that of 2d3de8a, which has the code of 199a2e7, byte for byte.

=========================== ========= ========= ========= ==============================================
step                        8 cores,  8 cores,  2 cores,  contents
                            054d528   199a2e7   785facb
                            (s)       (s)       (s)
=========================== ========= ========= ========= ==============================================
install                     26        24        27        apt check (nothing missing), venv, pinned packages
build                       4         3         4         four leaf-cell layouts
fit                         123       111       513       14 fit runs and 7 energy runs
size and netlist            107       93        85        both sizing passes, the first layout and its
                                                          extraction
pump layout                 55        45        45        the GDS, its picture and ``rudder check``
views                       1         1         1         the LEF, the model's cards and its compile
pytest                      142       152       175       397, 411 and 423 cases, each with 7 listed
                                                          misses; from 199a2e7 ``make`` writes the
                                                          datasheet first
signoff pump                1148      1303      3463      ``signoff run signoff/pump.toml``
\  drc, lvs, pex, lef        9         9         15
\  spec                     889       956       3073      126 runs of the rc netlist: the 118 before and
                                                          the model check's 8
\  faults                   258       348       389       four entries, and five from 199a2e7
total                       1606      1732      4313      sum of the steps
=========================== ========= ========= ========= ==============================================

On two cores the whole CI took 71.9 minutes, 3.6 more than the 68.3 of 3fe351d and over the 60 that CI allows. The spec check grew from 2,923 to 3,073 s with the model check's eight tran runs, which run one after the other in one bench (31 to 51 s each on one thread; the ``signoff sim`` of the bench at 054d528 took 317 s), and the faults from 356 to 389 s with ``va_half_rssl``, which copies the project before its one test. The plan's two-core targets stay missed as before (CI step times, Runs after the sizing repairs).

Where a tran run's time goes
----------------------------

One run of the tran deck on the rc extraction of commit 0870e93 at tt, with ``.options acct``, on one thread, outside CI on 2026-12-24 while other runs shared the machine: 36.2 s of analysis and under 1 s to read, expand and parse the netlist. The matrix holds 47,726 non-zeros, 16,720 of the circuit and 31,006 of fill-in. The run took 8,180 time points (29 rejected) and 21,174 Newton iterations, 2.6 a point. Of the analysis, the factorisation took 19.1 s (53%), the device evaluation 11.9 s (33%), the solve 1.5 s and the truncation-error check 0.9 s.

The step is the cost. The ``.tran 200p`` line sets ngspice's largest step to its 200 ps print step, and 1.6 us at 200 ps is 8,000 points, so all but a few of the points lie on that ceiling; the edges add the rest. The start state is not where the time goes: the run from rest (Benches, Settling) took the same 1,020 points a period, with 78 rejected in 20 periods. The 80 resistors over 1e8 Ω (of 3,504), which come from Magic's resistance network on the VSS and VDRV meshes, moved no figure when dropped from a copy of the netlist and saved 5% of the time, so the layout was not changed for them.

Attempts to halve a run
-----------------------

The repair aims at half the cost a run with every figure of values.csv within 0.1% of the clean-clone run of commit 0870e93. Three attempts were measured outside CI on the same extraction, on one thread a run; the times are ratios of wall or analysis times of runs that shared the machine at once:

================================================ ========== ================================================
attempt                                          time of a  figures against the run of 0870e93
                                                 run at tt
================================================ ========== ================================================
none: ``.tran 200p``, eight periods              36.2 s     (the reference)
1: ``.tran 500p`` and ``.tran 1n``               0.48 and   at tt P_drv +1.07% and +1.73%, the efficiency
                                                 0.33 of it −0.11 and −0.17 points
2: ``.tran 2n`` with ``trtol=1`` in the tran,    0.52 of it at tt every tran figure within 0.1%; the whole
   wsweep, model and stretch decks                          spec check (300 s against 842 s in CI, on eight
                                                            cores): 19 of 86 figures over 0.1%, the
                                                            efficiency at ff, −20 °C 0.11%, model_pdrv
                                                            3.1%, the sweep gaps 0.1% to 14.5%
3: the window from eight periods to six and five 0.79 and   at tt I_out +0.20% and +0.70%, the efficiency
                                                 0.75 of it +0.16 and +0.56 points
================================================ ========== ================================================

None is taken. The sweep gaps and the model errors are small differences of nearly equal figures, so 0.1% of them is 0.0004 points of efficiency for the gap of −0.40 points at tt, well inside what the step itself decides: the driver power reads 2.809 uW at 200 ps, 2.839 at 500 ps and 2.857 at 1 ns, so a straight line through them puts the figure at a vanishing step about 0.7% under the 200 ps one, and with ``trtol=1`` it moved between 2.806 and 2.823 uW as the largest step went from 1 to 2 ns. Any change to the step, the tolerances or the window moves those figures by more than the bar allows, and the bar is kept. The plan's target of 14 minutes for the pump's spec check on two cores is therefore not met by this repair; attempt 2 would meet it, and needs the bar set against the figures' own numerical error, which this repair does not decide.

Runs with the oscillator on the schematic
-----------------------------------------

Clean-clone runs of ``.ci/run`` of commit ae4fd07 (2026-12-24) with an empty HOME, started together: one under ``taskset -c 2-7`` (six cores), one under ``taskset -c 0,1`` (two cores). Each ran alone on its own cores, but the two shared the machine's memory and caches for the six-core run's 57 minutes. Both ended with SIGNOFF PASS on ``tree_pump`` and SIGNOFF OPEN on ``relax_osc``, whose only open rows were model_freq and model_power for want of a layout. The eight-core column is the clean-clone run of 99bd154, which changes only doc/relax_osc.rst and the sweep study's printout against ae4fd07, and which shared the machine with schematic studies.

=========================== ========= ========= ========= ==============================================
step                        6 cores,  2 cores,  8 cores,  contents
                            ae4fd07   ae4fd07   99bd154
                            (s)       (s)       (s)
=========================== ========= ========= ========= ==============================================
install                     25        25        39        apt check (nothing missing), venv, pinned packages
build                       4         5         6         four leaf-cell layouts
fit                         398       562       372       14 fit runs and 7 energy runs
size and netlist            95        94        135       both sizing passes, the first layout and its
                                                          extraction
pump layout                 57        59        78        the GDS, its picture and ``rudder check``
views                       2         0         2         the LEF, the model's cards and its compile
oscillator                  49        112       52        ``make osc``: the cells' characterisation at
                                                          every corner and the sizing
pytest                      169       217       232       472 cases and 7 listed misses
signoff pump                2078      4774      2457      ``signoff run signoff/pump.toml``
\  spec                     1521      4131      2032      126 runs of the rc netlist
\  faults                   556       642       425       five entries
signoff osc                 992       2569      930       ``signoff run signoff/osc.toml`` on the
                                                          schematic: osc_tran, osc_model, osc_idle,
                                                          osc_start
total                       3869      8417      4303      sum of the steps
=========================== ========= ========= ========= ==============================================

On two cores the whole CI took 140.3 minutes, over the 60 that CI allows and the 45 that the oscillator's layout issue sets. The pump's spec check took 4,131 s against 3,073 s for the same 126 runs at 785facb: the six-core run beside it held the memory bus for most of that time, so the step's growth is the shared machine's and not the design's. The oscillator's configuration adds 42.8 minutes on two cores: each of its benches simulates the light lockout's 290 devices with the core, and osc_tran runs the code search at 27 °C and the held code at the corner's temperature for seven corners.

Where the oscillator's time goes
--------------------------------

Decks of the clean-clone run of 99bd154, run again outside CI on 2026-12-24, one thread a run under ``taskset``, with signoff's ``.spiceinit``; the figures of every run with ngspice's default solver equal those of CI to the printed digit. Other work shared the machine, so single wall times scatter by up to 30%; the pairs below ran side by side on two cores and then swapped.

=========================== ======= ========== ========== ================================================
bench                       corner  default    KLU (s)    largest figure change with KLU
                                    solver (s)
=========================== ======= ========== ========== ================================================
pump tran                   tt      204.9      64.6       none at 7 digits; signoff/pump.toml already sets KLU
pump tran                   ss_cold 193.1      76.5       none
pump wsweep, one of 56 runs tt      200.1      45.8       none
osc_idle                    tt      20.9       19.1       idle_na +0.047%
osc_start                   ss_cold 79.3       69.3       first_mhz +0.197%, fifth and ninth −0.19%
osc_tran search             tt      332        267        code 0 −1.46%, the chosen code +0.56%
osc_tran held               tt      106.7      99.7       duty_pct +0.48%, power_uw +0.27%
=========================== ======= ========== ========== ================================================

The pump's runs already use KLU, so the solver gives nothing more there. On the oscillator KLU saves about 9% and moves four figures by more than the 0.1% bar, so it is not taken: duty, power and the search frequencies differ by 0.2 to 1.5% between two exact solvers, and the search counts its periods from the start, during the lockout's power-up kick. Device evaluation is about 70% of every oscillator run (230 of 331 s of the search at tt), and the factorisation under 10%.

Of the oscillator's 43 minutes on two cores, osc_tran takes 4,564 of about 5,010 CPU-seconds. Its eight-code search at 27 °C is two thirds of it, and the cold and hot corners of one process and passives ran the same search deck again (tt three times, ss and ff twice each). From commit b065d6f the search runs once for each deck and the other corners read its result, keyed by the deck's content without the header's comments, which name the corner (03b763b keyed the comments too, so nothing was shared), and that saves about 1,820 CPU-seconds. A corner that waits for the search holds its worker meanwhile, so on two cores the wall time falls by less than the 15 minutes those seconds would make. Saving only the three vectors that the measures read took the held run's analysis from 95.2 to 89.4 s with every figure unchanged. Two other cuts were measured and not taken: osc_model repeats osc_tran's held run at tt (about 1 minute), and the runs simulate 20 to 38% past their last counted rise, which a margin of 1.15 in place of 1.5 would cut (about 4 minutes) while tolerating a clock only 19% slower than the tool predicts.

With the two cuts taken the two-core CI comes to about 123 minutes at best by this account, and to about 119 with all four. The pump's spec check and faults alone take about 80 minutes on two cores (7,570 CPU-seconds of ngspice in the spec: tran 2,718, wsweep 2,872, stretch about 1,300, vamodel 626, model 51), so the 45 minutes that the oscillator's layout issue sets cannot be met while every figure is held within 0.1% of its run (Attempts to halve a run).
