# CI budget

CI must end within 60 minutes on a 2-core machine. We time one whole run of .ci/run per issue on a clean clone with an empty HOME, pinned to two cores of the development machine with `taskset -c 6,7`, and keep the step times here. .ci/run prints the same table at its end.

| Step | What it does | Time (2 cores) |
|---|---|---|
| system tools | installs make and patch where missing, and stops if signoff, Magic, Netgen, KLayout, ngspice or the kit is missing | 0 s |
| python | picks Python 3.11 | 0 s |
| venvs | creates .venv and .venv-hdl21 and installs the pinned packages from PyPI | 108 s |
| build | every netlist with Hdl21 and every layout with klayout.db | 2 s |
| tests | the unit tests (`make test`) | 16 s |
| signoff primitives | `signoff run signoff/primitives.toml` | 11 s |
| signoff logamp | `signoff run signoff/logamp.toml`, with its two faults | 12 s |
| total | | about 2.5 minutes |

These times come from the run of the commit "Fault patch tests, converter sample as fixture, review cases in the pending reasons". The unit tests have grown since by the layout and extraction tests, which take about 10 s more on this machine. The layout build is a benchmark, not a timed test: `make` prints it, and it stays under 5 s (0.24 s for four cells on this machine).

No bench simulates yet, so the sign-off runs are short. Each bench on the extracted netlist will get its own line here when it lands.
