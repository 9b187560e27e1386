CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from one run of ``.ci/run`` on a clean clone of commit a91b9d7 with an empty HOME, on 2026-12-22, on this project's machine (``nproc`` gave 8). The venv was built from PyPI with no pip cache. The two-core column repeats ``make fit`` and pytest in the same clone under ``taskset -c 0,1``.

=========================== ========= ========== ==============================================
step                        time (s)  two cores  contents
=========================== ========= ========== ==============================================
install                     19                   apt check (nothing missing), venv, pinned packages
build                       3                    four leaf-cell layouts (``make layout``)
fit                         36        115        extraction of ``rp_cfly_2x2``, 14 fit runs and
                                                 7 energy runs (``make fit``)
pytest                      26        26         82 cases and 7 listed misses
signoff pump                4                    the whole ``signoff run signoff/pump.toml``
\  drc                      3                    KLayout deck and Magic's full rules, four cells
\  lvs                      1                    Magic extraction and Netgen, four cells
\  pex                      1                    Magic extraction with coupling capacitance
\  lock, spec               0                    no bench exists yet
total                       89                   wall time of ``.ci/run``
=========================== ========= ========== ==============================================

The plan gives 8 minutes on two cores to install, fit, size, netlist, lay out and write views, and 5 to pytest. The fit takes about 2 of those 8 minutes. The pump benches and the oscillator are not built, so the signoff budgets are not yet measured.
