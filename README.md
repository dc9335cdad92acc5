# AURIC

AURIC sizes the comparators of the sub-ADC in a 1.5-bit-per-stage pipelined ADC and signs each sizing off on SKY130 1.8 V devices. The comparator is the switched-capacitor dynamic comparator of the Low-Power Mixed-Architecture ADC (Section 5, Fig. 9): a Cr:Ci = 1:4 sampling network of MIM capacitors, low-Vt transmission-gate switches, a StrongARM latch and an SR latch. The cell is rendered from `designs/comparator/sizing.toml`, laid out by a Magic script that Python writes, and signed off after extraction at five corners.

## Getting started

On a fresh machine, two commands do all the set-up:

```
make          # set up, render the netlist and benches, lay out and sign off the comparator
make test     # run the tests
```

`make netlist`, `make layout` and `make signoff` run single steps, `make devices` simulates the device table of the hand model, and `make study` runs the sizing search with seeds 1, 2 and 3. After `make`, the `auric` command in `.venv/bin` is the entry to every step and study of the tool (`auric --help` lists them, and the user guide describes each). The layout lands in `build/gds/comparator.gds` and the sign-off report in `build/signoff/comparator/`.

## Tools

The flow needs these tools on PATH: Python 3.11, ngspice, Magic 8.3, Netgen, KLayout and the sky130A PDK under `PDK_ROOT`. The Python packages (numpy, scipy, jinja2, optuna, pymoo, spicelib, klayout and pytest) are installed into `.venv` by `make`. Every package the project asks for was served by PyPI, so no stand-in was needed.

Sign-off uses `signoff`, the project's sign-off command, which must be installed on the machine. `make signoff` runs `signoff run signoff/comparator.toml`, which checks DRC, LVS and extraction and simulates every row of `signoff/comparator.limits.toml` on the extracted netlist. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which names each unmet row with its reason and best figure.

## Documents

The user guide is `doc/user_guide.md`, the design review table `doc/design_review.rst`, and study reports are kept in `runs/`.
