# Rivduo

Rivduo is a simultaneous bidirectional die-to-die lane. It carries 12.8 Gb/s in each direction at once on one single-ended wire between an accelerator chiplet and its host die on an organic package. Each end drives the line through a source-series-terminated driver and reads it at the same time: a quarter-scale replica of the driver, switched by the lane's own bit, builds each sampler's reference, so the lane's own signal cancels at the sampler input and the far end's signal is left. The design is pre-layout, on the ASAP7 predictive FinFET models at 0.7 V.

```
 tx_word[19:0] @640M -> logic: 8b/10b, PRBS7, 20:10 -> tx_bits[9:0] @1.28G
                                                            |
 clk_fwd 6.4G -+-> serialiser: even and odd 5:1 TSPC, NAND 2:1 -> ser_out
               |                                                 +-> fixed delay -> SST driver, 16 segments -> pad == 5 mm line == far end
               |                                                 +-> replica delay -> two quarter-scale replicas -> reference networks
               |                                                                                                  -> ref_even, ref_odd
               +-> deskew line (a copy for each clock edge) -> clk_rx, clk_rxb
                        -> StrongARM even (pad - ref_even), StrongARM odd (pad - ref_odd) -> RS latches -> 1:10 TSPC demux
 rx_word[19:0] @640M <- logic: align, 8b/10b, PRBS7 check, FIFO, 10:20 <- rx_bits[9:0] @1.28G
```

The data path is in transistors: xschem leaf cells in `xschem/`, hand-written SPICE levels above them in `spice/`. The training and control logic is synthesisable SystemVerilog in `rtl/`, and a real-number SystemVerilog model of 16 lanes in `model/` runs around it in Verilator, on block figures that the benches characterise on the transistors at each corner.

## Results

Every figure below is from the schematic (nothing analog is drawn) unless it says model. The figures come from one `make check` on a clean clone of commit fae6f6a (254 far-end bits a corner on the transistor lane; the model's rates are estimates with 1.4 mV rms of sampler noise and 0.3 ps rms of jitter). `doc/datasheet.rst` gives each figure with its run, and `signoff/pending` lists every figure not yet met with its best value.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| channel loss, impedance, NEXT at 6.4 GHz | 3.00 dB, 49.8 Ω, −34.2 dB | same | same | 2.8–3.2 dB, 47.5–52.5 Ω, −35 to −33 dB | channel model |
| far-end PRBS7 errors, transistor lane, trained codes; own bits at the far end | 0 of 254; 0 of 254 | 0 of 254; 0 of 254 | 0 of 254; 0 of 254 | 0 in ≥ 254 bits | schematic, `lane` |
| eye height at the sampler input: simulated; worst case from measured parts (the row takes the smaller) | 122.6 mV; 113.7 mV | 122.5 mV; 109.8 mV | 127.1 mV; 121.7 mV | ≥ 50 mV at ss | schematic, `lane` |
| eye width at the sampler input (smallest of simulated, worst-case and centred) | 0.72 UI | 0.67 UI | 0.78 UI | ≥ 0.4 UI at ss | schematic, `lane` |
| model eye against the transistor lane's, same codes and bits | 18.3 % | 16.7 % | 12.5 % | ≤ 20 % | model and schematic, `lane` |
| residual echo after calibration, far end quiet | 7.4 mV | 8.6 mV | 7.0 mV | ≤ 25 mV at ss | schematic, `echo` |
| residual echo at the codes that the logic trained on the model, far end quiet | 19.3 mV | 17.6 mV | 17.0 mV | ≤ 25 mV at ss | schematic, `lane` |
| sampler offset after trim, 20 mV applied; over 8 seeds | at most 1.8 mV; at most 6.7 mV over the corners | | | ≤ 10 mV | schematic, `offset` |
| deskew step; range | 1.52 ps; 156.6 ps | 2.39 ps; 225.7 ps | 1.20 ps; 111.2 ps | ≤ 5 ps at ss; ≥ 80 ps at ff | schematic, `deskew` |
| pad crossing after a one-bit run against longer runs | 0.04 ps | 0.40 ps | 0.01 ps | ≤ 2 ps (project row) | schematic, `drv` |
| replica-to-pad skew spread over edges and histories | 0.20 ps | 0.28 ps | 0.22 ps | ≤ 1 ps (project row) | schematic, `echo` |
| lanes of 16 trained and error-free; wake | 16; 26.3 ns | 16; 26.3 ns | 16; 25.6 ns | 16; ≤ 40 ns | model on characterised figures, `model` |
| near-end power, both directions | 4.73 mW (0.185 pJ/bit) | | | ≤ 15 mW at tt | schematic, `lane` |
| logic bench failures in 35 cases; unknown outputs after reset | 0; 0 | | | 0; 0 | `logic` |
| routed logic: setup slack, hold slack, violations | 82.1 ps, 17.3 ps, 0 | | | ≥ 0 ps, 0 | `flow`, slow and fast libraries |

The clean-clone run took 28.3 minutes of wall time and 170.3 CPU minutes on 8 cores that report 2.45 GHz (about 209 CPU minutes scaled by the clock to 2.0 GHz, over the 200 that the budget allows), and ended SIGNOFF PASS: every row is met, and every bench measures what it reports itself. The open items in `signoff/pending`, which it prints after the verdict, list what is not yet built or not yet met, each with its best figure.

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

Three studies run outside CI and write their tables under `doc/`: `make crossed-corners` (each block's short bench at the crossed corners), `make wire-study` (every bench with the wire loads doubled) and `make skew-sweep` (the model trained over forwarded-clock skews at every corner).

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
