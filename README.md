# citron-rail

citron-rail is a 1.2 V, 50 mA low-dropout regulator on SKY130 for the SRAM and clock domain of
an edge inference accelerator. It runs from VIN 1.62 to 1.98 V over -40 to 85 C with 1.8 V
devices only, and is stabilised by a 1 uF off-chip capacitor. The pass gate is driven by a
low-impedance transient-current enhanced (LTE) buffer, a source follower whose mirror load and
shunt device are driven from its drain through two RC couplings. The buffer lowers the gate
node's impedance at fixed quiescent current, so the gate pole stays well above crossover and
the output capacitor sets the dominant pole at every load.

## 1. Blocks

The regulator is built from six blocks, shown below, and the LTE buffer is measured against a
plain comparison follower. The soft start filters the reference that the amplifier compares
against, so the output rises with it at power-up.

```
 VIN ──┬────────────────┬────────────────────────┬────────────────┐
  ┌────┴───────┐  ┌─────┴──────┐   ea    ┌───────┴───────┐  ┌─────┴──────┐
  │bias_mirrors├─▶│ error_amp  ├────────▶│  lte_buffer   ├─▶│pass_device │ gate
  └────┬───────┘  │ inp = fb   │         │ M13 follower, │  └─────┬──────┘
   IBIAS          │inn = target│         │ M12, M15, Cc  │        │ VOUT ── 1 uF, ESR, 1 nH
  ┌────────────┐  └──▲─────▲───┘         └───────────────┘        │      └─ load
  │ soft_start ├─────┘     │ fb       ┌─────────┐                 │
  └─────▲──────┘           └──────────┤ divider ├─ VSENSE ◀───────┘
       VREF                           └─────────┘
```

The blocks are listed in the table below. Each is one hand-written SPICE subcircuit in `cells/`,
except the divider and pass device, whose regular netlists are typed out by the scripts in
`scripts/`. The top level `citron_ldo` (`vin vout vsense vref ibias vss`) is an xschem schematic
in `xschem/`, drawn over one symbol for each block. It joins the buffer's `n2` and `n2c`, which
stay two ports so that the `lte_loop` testbench can break the buffer's own loop between them.
The error amplifier, the LTE buffer and the bias mirrors are drawn (section 5), and every row
simulates their extracted netlists.

| Cell | Ports | Content |
|---|---|---|
| `error_amp` | `vin vss inp inn out vbp` | current-mirror OTA, pfet_01v8_lvt pair, output damper |
| `lte_buffer` | `vin vss ea out ibp ibn n2 n2c` | M13 lvt follower with its n-well on `ea`, M11/M12 (ratio 12) and M14/M15 (ratio 11.7) mirrors, Cc1 Rc1 Cc2 Rc2 R3 |
| `pass_device` | `vin gate vout` | pfet_01v8, 75 segments of 600 um, L 0.22 (45 mm) |
| `divider` | `top fb vss` | res_high_po units, 61 over 60 |
| `bias_mirrors` | `vin vss ibias vbp ibp ibn ibf` | cascode mirrors from the 2 uA bench current |
| `soft_start` | `vin vss ref out` | RC filter on the reference, discharge switch held from the reference while VIN is low |
| `source_follower` | `vin vss ea out ib` | comparison cell, plain follower at the buffer's whole current |

## 2. Results

The table below gives the worst figure over the corners that each row names, from the sign-off
run `signoff run signoff/citron_rail.toml` that `make test` made under `.ci/run` on a fresh
clone of the present circuit. A figure marked extracted comes from the whole regulator with the
error amplifier, the LTE buffer and the bias mirrors simulated from their extracted layouts
(capacitance only), and the pass device, divider, soft start and top level from their
schematics. The model's row compares the model (section 6 of the datasheet) with the extracted
transistors at the same corner. Rows that miss are listed in `signoff/pending` with their
attempts.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| `regulation_typical`, settled error in the load step | at most 36 mV | 8.2 mV | tt | extracted | met |
| `regulation`, settled error, both ESR values | at most 36 mV | 17.2 mV | ff_hot, ESR 0 | extracted | met |
| `undershoot`, 0 to 50 mA in 100 ns | at most 40 mV | 39.5 mV | ff_hot, ESR 0 | extracted | met |
| `overshoot`, 50 to 0 mA in 100 ns | at most 40 mV | 17.0 mV | ff_hot, ESR 0 | extracted | met |
| `phase_margin`, every load and ESR | at least 45 deg | 45.9 deg | ff_cold, 50 mA, ESR 0 | extracted | met |
| `startup_time` | at most 100 us | 62.5 us | ss_cold | extracted | met |
| `startup_peak`, both initial states | at most 1.26 V | 1.205 V | ff_hot | extracted | met |
| `quiescent_current`, every load | at most 90 uA | 77.9 uA | tt, 50 mA | extracted | met |
| `vout_low`, mean less 3 sigma | at least 1.164 V | 1.1658 V | ss_cold, 1.62 V | extracted | met |
| `vout_high`, mean plus 3 sigma | at most 1.236 V | 1.2296 V | ff_hot, 1.98 V | extracted | met |
| `psr` at 10 kHz, 50 mA | at least 35 dB | 24.9 dB | ss_cold | extracted | missed (68.2 dB at best) |
| `buffer_zout_ratio` at 1 MHz | at most 0.25 | 0.228 | tt | extracted | met |
| `model_undershoot_error`, ESR 0 | at most 20 % | 3.3 % | ff_cold | model against extracted | met |
| `output_noise`, 10 Hz to 100 kHz (stretch) | at most 80 uVrms | 60.2 uVrms | tt, 50 mA | extracted | met |
| `lte_loop_margin`, the buffer's own loop (project row) | at least 45 deg | 61.8 deg | ff_cold, 50 mA | extracted | met |
| `false_state_margin`, M12 over M15 with M13 off (project row) | at least 0 uA | 1.03 uA | ff_cold, 1.98 V, sample 19 | extracted | met |

The model takes its parameters from block runs at each corner and predicts the undershoot
within 0.8 to 3.3 % of the transistors. The same run gives its phase margin at 50 mA 2.3 to
3.5 deg under Tian's, the supply rejection within 0.7 dB (25.2 dB at ss_cold against 24.9 dB),
the noise at tt as 62.1 against 60.2 uVrms, and an output band of 1.168 to 1.232 V over the
corners against the transistors' 1.1658 to 1.2296 V.

The one miss sits at the low end of the pass gate window, at ss_cold and 1.62 V. There the
mean circuit leaves the amplifier output at 0.124 V at 50 mA, 36 mV under the floor at which
its output device still has its full output resistance, so the supply rejection falls to
24.9 dB. The same corner sets `vout_low`, which is met with 1.7 mV to spare. The extracted
layouts added about 20 fF of gate-to-source and gate-to-drain fringe around M13 and 36 fF on
the amplifier's output, which cost the outer loop about 5 deg and pushed the zout ratio over
its limit. The LTE mirrors now run at ratios 12 and 11.7, which keeps I13 near 12 uA and raises
the couplings' gain, and the damper is 2.25 pF (Zout ratio and outer loop on the extracted
blocks). The outer margin and the undershoot are both left with little room.

The planted faults are caught. `fault_cc1_plate` (Cc1's top plates on vss in the schematic and
the layout) takes the zout ratio to 0.563 at tt, and `fault_mim_swapped` fails LVS of the LTE
buffer. `fault_tail_cut` (the six amplifier tail units at W 2 in place of W 8, in the schematic
and the layout) fails phase_margin at every corner at 50 mA and ESR 0, with the three blocks
extracted, and moves the model's amplifier pole f2 from 102 to 54 kHz at tt (Design review,
section 1).

## 3. Use

The two main commands are below. `make sim` runs the load step at the typical corner and
prints its figures. `make test` runs the unit tests of the measurement scripts, then `signoff
run` on each configuration in `signoff/`, then prints the pending list.

```
make sim
make test
```

`make netlist` writes `build/citron_ldo.spice` from the schematic (xschem in batch) and the
cells, and `make layout` the GDS of the drawn blocks. The benches in `benches/` are plain
ngspice decks that include it, and most of them take the supply, the 0.6 V reference and the
2 uA bias current from `benches/supply.spice`. Each one can be run at one corner while designing,
for example `signoff sim signoff/citron_rail.toml loop --corner tt --at iload=0.05 --at esr=0`.
The model is the command testbench `model` (`python3 -m citron.model_bench`), which runs the
block decks in `benches/model/` at the corner, fits `citron/model.py` and runs the transistor
step beside it. `signoff sim signoff/citron_rail.toml model --corner tt` takes about a minute.

`make layout-png` redraws the layout pictures in `doc/` from the built GDS, and `make plots`
redraws the datasheet's curves (`scripts/plots.py`, which starts one run for each curve and
corner and draws what the testbenches write). Both sets of pictures are generated files,
committed for the documents. Two longer runs stay outside CI, and each writes its figures
into a document.

| Target | Run | Document |
|---|---|---|
| `make mismatch` | mismatch drawn on one device group at a time, `dc` at tt with 30 samples | Output spread by mismatch group |
| `make crossings` | each block's shortest testbench at six corners that cross the ranges, from `benches/crossings.toml` | Crossings run |

The crossings run was last made on the present circuit with the three drawn blocks extracted.
The mismatch run was last made on the schematic before the blocks were drawn.

## 4. Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, control, matplotlib and pytest (and the klayout module
for the layout pictures), and `signoff`, the sign-off command, which judges the
benches' figures against the specification's limits at every corner. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list. `.ci/run` installs the Python packages and calls `make test`, and fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.

The whole of `.ci/run` on a fresh clone took 24 min 3 s of wall time on the 8-core machine
that the project is built on (20 min 24 s on the commit before the model bench's last
checks). The regulator's run spent 1262 s in its `spec` check, the model testbench among
them, and 112 s in its `faults` check, and the three block configurations about one minute
each. The crossings and
mismatch targets each took about 35 minutes beside other runs, and stay outside CI.

## 5. Layout

Each drawn block is placed and wired by one Magic script in `layout/`, with the PDK's device
generators and a few shared helpers in `layout/common.tcl`. `make layout` writes the GDS into
`build/gds/`, and CI builds it from the scripts, so no GDS or extraction output is committed.
Each block has its own sign-off configuration of kind analog, which runs DRC in the PDK's
KLayout deck and in Magic's full rules, LVS (Magic extraction, netgen) and one row on the
extracted block alone. The table below gives the status from the last run of `.ci/run`.

| Block | Area (um2) | DRC | LVS | Own row | Verdict |
|---|---|---|---|---|---|
| `bias_mirrors` | 2,099 | clean | matched | `ibp_current`, 2.001 to 2.007 uA (1.8 to 2.2 uA) | PASS |
| `error_amp` | 8,524 | clean | matched | `amp_gain`, 33.6 dB at ff_hot against at least 35 dB (35.8 dB at tt), listed | OPEN |
| `lte_buffer` | 11,857 | clean | matched | `zout_coupling_ratio`, the buffer against itself with its couplings open, 0.124 at worst (at most 0.25) | PASS |

The matching in each block is as follows. The amplifier's input pair is eight W 18 units in a
common centroid (A B B A B A A B) with end dummies, in its own n-well on `tail`. Its NMOS
mirror units sit in two rows of one pattern, the fold mirror in the order 8 9 9 8 8 9 9 8 and
the tail units in one row, each with end dummies. In the LTE buffer, XM11 sits between the
two halves of XM12 and XM14 between the two parts of XM15, M13 has its own n-well tied to
`ea`, and the couplings and their 1.46 MOhm resistors sit beside the gates they serve. The
bias mirrors' units stand in one row under their cascodes. Every block has guard rings on
`vss` and on its wells, and every port is labelled on metal in the top cell.

The drawn resistors are strips of the PDK's fixed-width high-resistance poly devices, and the
schematics list the same strips, because the extraction reports them by that model (Drawn
resistors read high on their own model). The planted fault `fault_mim_swapped` draws one of
Cc1's MIM units with its plates exchanged, and LVS of the LTE buffer refuses it.

| Error amplifier | LTE buffer | Bias mirrors |
|---|---|---|
| ![error_amp](doc/layout_error_amp.png) | ![lte_buffer](doc/layout_lte_buffer.png) | ![bias_mirrors](doc/layout_bias_mirrors.png) |

The pictures are made by `make layout-png` (`scripts/layout_png.py` on the built GDS).

## 6. Documents

The documents are kept in `doc/`. The datasheet, *citron-rail: 1.2 V, 50 mA low-dropout
regulator*, gives the electrical characteristics over the corners, the curves, the model and
its agreement, and the application information. The review of the plan, with the test or run that covers each
finding, is in *citron-rail design review*. Both ends of the pass gate window are analysed in
*Pass gate window*, the output spread of each mismatch group is in *Output spread by mismatch
group*, and the crossings run is in *Crossings run*. Each design failure met so far has a short
note in `doc/failures/` with its cause and fix.
