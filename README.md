# lougyr

lougyr sizes and builds a tunable gyrator-C bandpass for sensor front ends that are powered in
bursts. The inductor is one voltage differencing buffered amplifier (vdba) with a grounded
resistor and two capacitors, the tank adds CF in parallel and RF in series, and a constant-gm
bias makes the vdba's transconductance track the resistor. The same Hdl21 generators write the
netlists for SKY130 at 1.8 V and for IHP SG13G2 at 1.2 V. The SKY130 cells are laid out by script
and signed off after extraction; SG13G2 is signed off on the schematic in this release.

## Set-up

    make          # venv, netlists of every cell for both kits, SKY130 layout
    make test     # unit tests, then signoff run on both configurations, then signoff/pending

`make` creates `build/venv` and installs the package with Hdl21, sky130-hdl21 and ihp-hdl21
from PyPI. The netlists are written by the Hdl21 generators in `lougyr/circuits`; the Jinja2
fallback of the plan is not needed and does not exist. Everything built lands in `build/`.

The flow needs these tools on the PATH: ngspice, Magic, Netgen and KLayout, with the kits under
`$PDK_ROOT` (sky130A and ihp-sg13g2). It also needs `signoff`, the project's sign-off command,
which is installed on the machine and not part of this repository. signoff's last line is its
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands on `signoff/pending` with its reason.

CI runs `.ci/run`, which installs what is missing, runs `make test` with an empty HOME, prints
`signoff/pending` and its own run time.

## Layout of the repository

| path | contents |
|---|---|
| lougyr/ | the Python package: kits, sizes, generators, netlist writer, command benches |
| lougyr/circuits/ | Hdl21 generators (vdba) |
| layout/checks/ | the project's own layout checks, in KLayout Python |
| lougyr/benches/ | benches that signoff runs as commands |
| layout/sky130/ | layout scripts of the SKY130 cells |
| signoff/ | signoff configurations, the locked limits and the pending list |
| doc/ | cell documents and the design review table |
| tests/ | unit tests, with recorded inputs in tests/fixtures and written ones in tests/cases |

## Commands

| command | does |
|---|---|
| `lougyr netlist [--kit KIT]` | writes `build/netlists/KIT/vdba.spice` and its size table |
| `make layout` | draws `build/gds/vdba.gds` and `build/lef/vdba.lef` from the SKY130 netlist |
| `make check-layout` | the project's guard-ring and centroid checks on the SKY130 GDS |
| `signoff sim signoff/bpf_sky130.toml vdba --schematic` | runs the vdba bench on the schematic at every corner |
| `signoff run signoff/bpf_sky130.toml` | the sign-off of the SKY130 configuration |
