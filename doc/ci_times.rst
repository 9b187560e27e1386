CI step times
=============

``.ci/run`` prints the time of each of its steps, and ``signoff run`` the time of each check. The figures below come from one run of ``.ci/run`` on a clean clone of commit c279973 with an empty HOME, on 2026-12-22, on this project's machine (``nproc`` gave 8). The venv was built from PyPI with no pip cache.

=========================== ========= ==============================================
step                        time (s)  contents
=========================== ========= ==============================================
install                     19        apt check (nothing missing), venv, pinned packages
build                       3         four leaf-cell layouts (``make all``)
pytest                      1         ``tests/test_layout.py``, 22 cases
signoff pump                4         the whole ``signoff run signoff/pump.toml``
\  drc                      3         KLayout deck and Magic's full rules, four cells
\  lvs                      1         Magic extraction and Netgen, four cells
\  pex                      1         Magic extraction with coupling capacitance
\  lock, spec               0         no bench exists yet
total                       27        wall time of ``.ci/run``
=========================== ========= ==============================================

The plan budgets 60 minutes for CI on two cores. The pump benches, the fit and the oscillator are not built, so these figures say nothing yet about that budget. The first pump bench records its own run here.
