# Swidri

Swidri is a small cell library for IHP SG13G2 that we draw ourselves, and a study built on it. The
study asks which 2:1 multiplexer (transmission gate or AOI22) and which tri-state output slice
(clocked CMOS or split gate) give the smallest segmented driver for a modulator segment of 300 fF at
1.2 V, once the driver is laid out and extracted. It is meant for optical-link chip teams who need
a driver row that is clean in the kit's DRC and LVS and still meets its delay after extraction.

Every cell is drawn from layers by KLayout Ruby macros under `layout/`, with rule values read from
the kit at run time and the row template kept in `template/slice.yaml`. Schematics in `cells/` are
written apart from the layouts. LEF and Verilog views are written by our own Python (`src/swidri/`)
and committed under `lef/` and `verilog/`.

## Commands

| command | what it does |
|---|---|
| `make study` | the main job: builds the library views and reports the study |
| `make test` | pytest, then `signoff run signoff/swidri.toml` |

Both commands set up what they need on a fresh machine (`make venv` makes `.venv` from
`pyproject.toml`), so nothing else has to be run first. `make views` copies freshly built LEF and
Verilog into the committed folders.

The study is not built yet. Until it is, `make study` builds the library and prints what is still
missing, which is the list in `signoff/pending`. Today the library holds the inverters
`swd_inv_1` (the unit inverter, the characterisation reference), `swd_inv_2`, `swd_inv_4` and
`swd_inv_8`, drawn as 1, 2, 4 and 8 fingers of the unit devices (Wn 0.64 um, Wp 1.24 um, L 0.13 um).

## Tools

The machine must provide:

- Python 3.11 (the Makefile calls `python3.11`; set `PYTHON` to use another)
- KLayout 0.30 (`klayout`)
- Magic and netgen
- ngspice
- the IHP SG13G2 process kit under `$PDK_ROOT/ihp-sg13g2`
- `signoff`, the sign-off command, which judges DRC, abutment, LVS, extraction, LEF, originality,
  logic, Liberty and the planted faults

`.ci/run` checks that each of these is present and stops with a message naming any that is not.

## Sign-off

`signoff run signoff/swidri.toml` ends with one verdict line. Only a last line of `SIGNOFF PASS` means
the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason, and is not yet done. Nothing is released while that list holds
a row.
