# CI budget

CI must end within 60 minutes on a 2-core machine. We time one whole run of .ci/run per issue on a clean clone with an empty HOME, pinned to two cores of the development machine with `taskset -c 6,7`, and keep the step times here. .ci/run prints the same table at its end.

| Step | What it does | Time (2 cores) |
|---|---|---|
| system tools | installs make and patch where missing, and stops if signoff, Magic, Netgen, KLayout, ngspice or the kit is missing | 0 s |
| python | picks Python 3.11 | 0 s |
| venvs | creates .venv and .venv-hdl21 and installs the pinned packages from PyPI | 80 s |
| build | every netlist with Hdl21 and every layout with klayout.db | 2 s |
| tests | the unit tests (`make test`) | 46 s |
| signoff primitives | `signoff run signoff/primitives.toml` | 10 s |
| signoff logamp | `signoff run signoff/logamp.toml`, with its two faults | 17 s |
| total | | about 2.6 minutes |

These times come from the run of the commit "Core bench driver uses the one model-library lookup". The venv step depends on PyPI's speed. The unit tests include one real ngspice comparison of the device characterisation and three extractions by `signoff extract`. The layout build is a benchmark, not a timed test: `make` prints it, and it stays under 5 s (0.24 s for four cells on this machine).

No sign-off bench simulates yet, so the sign-off runs are short. Each bench on the extracted netlist will get its own line here when it lands. The device characterisation (`make devices`, about 2 minutes on six cores) and the core study (`benches/core/run.py all`, about 6 minutes with four processes) run outside CI.
