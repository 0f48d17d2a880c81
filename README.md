# JOLIF

JOLIF turns a receiver ADC specification into sized, netlisted and drawn SKY130 circuits for a single-bit, third-order, continuous-time sigma-delta modulator with a passive MOS mixer at its input, the IF-to-baseband topology of *Continuous-Time Sigma-Delta Modulation for A/D Conversion in Radio Receivers* (chapter 4). It is proved by one block, `ifsdm`, described by `designs/ifsdm.toml`. Today the tool sweeps the gm/ID tables of the 5 V devices at every corner, chooses the NTF and the full-scale ratio by simulating the single-bit loop at the RC corners, realises the continuous-time loop and sizes its resistors and capacitors, sizes, netlists and draws the mixer cell `ifsdm_mixer`, the first integrator's opamp `ifsdm_opamp1` and the first integrator `ifsdm_int1` around them with its capacitors, DAC resistors and DAC switches, and writes the mixer's bench. After `make build`, `python -m jolif.proxy --corner tt` times a schematic proxy of the whole top on one core. The declared full scale, in volts, lives in `designs/ifsdm.toml`; `jolif build` writes it there when the design has none.

## Use

On a fresh machine with the tools below, from the repository's root:

```
make build    # sizes, netlists and draws designs/ifsdm.toml into build/
make test     # runs the test suite
```

Both install the Python packages of `requirements.txt` first. `make signoff` builds and then runs `signoff run signoff/ifsdm.toml`. `.ci/run` is the CI entry point: it runs `make test`, builds, checks the guard rings of the built cells (`python -m jolif.layout.guard_rings`) and holds each built cell against its sizing record (`python -m jolif.layout.built`), runs the sign-off and prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with numpy, scipy, sympy, jinja2, pytest, pytest-xdist, docutils | the tool and its tests |
| klayout (the `klayout.db` module) | drawing the layout |
| ngspice | sizing sweeps, benches, the HD3 estimate's second source |
| Magic, Netgen, KLayout | DRC, LVS and extraction, as run by `signoff` |
| xschem, OpenVAF | schematic and behavioural views (later issues) |
| `signoff` | the project's sign-off |
| the SKY130 kit in `$PDK_ROOT/sky130A` | models and rules |

`signoff run signoff/ifsdm.toml` judges what `make build` leaves in `build/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `jolif/` | the tool, with `jolif/layout/` for the klayout.db primitives, the cells and the guard-ring check (see *Package structure*) |
| `templates/` | Jinja2 templates of cells and bench decks |
| `designs/ifsdm.toml` | the input specification of the block |
| `benches/` | bench decks (written by `make benches` from `templates/`) and their post scripts |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | design notes and the design review |
