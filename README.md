# Rivduo

Rivduo is a simultaneous bidirectional die-to-die lane. It carries 12.8 Gb/s in each direction at once on one single-ended wire between an accelerator chiplet and its host die on an organic package. The design is pre-layout, on the ASAP7 predictive FinFET models at 0.7 V.

The data path is in transistors: xschem leaf cells in `xschem/`, hand-written SPICE levels above them in `spice/`. The training and control logic is synthesisable SystemVerilog in `rtl/`, and a real-number SystemVerilog model of 16 lanes in `model/` runs around it in Verilator. `doc/datasheet.rst` gives the results, and `signoff/pending` lists every figure that is not met yet.

## What you need

You need ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with pip, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. The Python packages (numpy, matplotlib, pytest) are installed by the make targets below.

## Running

On a fresh machine these two commands do all the set-up.

Run the whole transistor lane at the typical corner:

    make lane

Run the tests, which build everything from source and then run the whole sign-off:

    make check

`make check` is what CI runs. It ends with `signoff run signoff/rivduo.toml` and prints the open items. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

While you design, run one bench at one corner:

    signoff sim signoff/rivduo.toml deskew --corner ss_0p665_125c

The corners are `tt_0p70_25c`, `ss_0p665_125c` and `ff_0p735_m40c`. Their passives spread by +15 % at ss and −15 % at ff.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | levels above the leaf cells, and the channel model |
| `benches/` | ngspice decks and the command-bench scripts |
| `rtl/` | lane logic |
| `model/` | real-number model, Verilator harness and the numpy budget |
| `tb/` | logic testbenches |
| `flow/` | OpenROAD flow for the logic |
| `tools/` | measurement code, tested under `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, failures and plots |
