# CI budget

CI must end within 60 minutes on a 2-core machine. We time one whole run of .ci/run per issue on a clean clone with an empty HOME, pinned to two cores of the development machine with `taskset -c 6,7`, and keep the step times here. .ci/run prints the same table at its end.

| Step | What it does | Time (2 cores) |
|---|---|---|
| system tools | installs make and patch where missing, and stops if signoff, Magic, Netgen, KLayout, ngspice or the kit is missing | 0 s |
| python | picks Python 3.11 | 0 s |
| venvs | creates .venv and .venv-hdl21 and installs the pinned packages from PyPI | 40 s |
| build | every netlist with Hdl21 and every layout with klayout.db | 1 s |
| tests | the unit tests (`make test`) | 44 s |
| signoff primitives | `signoff run signoff/primitives.toml` | 5 s |
| signoff logamp | `signoff run signoff/logamp.toml`, with its two faults | 8 s |
| total | | about 1.7 minutes |

These times come from the run of the commit "Matched pair and ratioed mirror modules share one row builder". The venv step depends on PyPI's speed. The unit tests include one real ngspice comparison of the device characterisation, the extraction of the test cells by `signoff extract`, the ngspice runs that compare the ratio check and the mirror cell bench with hand calculations (about 15 s for the bench's file), and no run of a whole study bench. The layout build is a benchmark, not a timed test: `make` prints it, and it stays under 5 s (0.21 s for five cells on this machine).

The only sign-off bench that simulates is the primitives' mirror bench, one operating point of the extracted test cell mirror at each corner, so the sign-off runs are short. Each bench on the extracted netlist will get its own line here when it lands. The device characterisation (`make devices`, about 2 minutes on six cores), the core study (`benches/core/run.py all`, about 6 minutes with four processes) and the mirror cell bench (`benches/mirror_cell/run.py`, about 12 minutes with two processes) run outside CI.
