# citron-rail

citron-rail is a 1.2 V, 50 mA low-dropout regulator on SKY130 for the SRAM and clock domain of
an edge inference accelerator. It runs from VIN 1.62 to 1.98 V over -40 to 85 C with 1.8 V
devices only, and is stabilised by a 1 uF off-chip capacitor. The pass gate is driven by a
low-impedance transient-current enhanced (LTE) buffer, a source follower whose mirror load and
shunt device are driven from its drain through two RC couplings. The buffer lowers the gate
node's impedance at fixed quiescent current, so the gate pole stays well above crossover and
the output capacitor sets the dominant pole at every load. A ceiling clamp holds the light-load
end at the fast hot corner, where the pass device leaks more than the divider draws: once the
amplifier output nears its ceiling, it sinks the leakage from the output and pulls the gate up.
An active-high `en` input powers the regulator down, and a current limit, sensed on one finger
beside the pass device, holds the current into a short between 75 and 200 mA.

## 1. Blocks

The regulator is built from nine blocks, shown below, and the LTE buffer is measured against a
plain comparison follower. The soft start filters the reference that the amplifier compares
against, so the output rises with it at power-up. The ceiling clamp watches `ea` and acts on the
gate and the output.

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
                    ea ──▶ ceiling_clamp ──▶ gate (pull-up), VOUT (shunt to vss)
             gate, VOUT ──▶ current_limit ──▶ ea (pull-up above the set point)
                     EN ──▶ enable ──▶ IBIAS switch, vbp, ea and gate to VIN, VOUT discharge
```

The blocks are listed in the table below. Each is one hand-written SPICE subcircuit in `cells/`,
except the divider and pass device, whose regular netlists are typed out by the scripts in
`scripts/`. The top level `citron_ldo` (`vin vout vsense vref ibias en vss`) is an xschem schematic
in `xschem/`, drawn over one symbol for each block. It joins the buffer's `n2` and `n2c`, which
stay two ports so that the `lte_loop` testbench can break the buffer's own loop between them.
The error amplifier, the LTE buffer and the bias mirrors are drawn (section 5), and every row
simulates their extracted netlists.

| Cell | Ports | Content |
|---|---|---|
| `error_amp` | `vin vss inp inn out vbp` | current-mirror OTA, pfet_01v8_lvt pair, 15.8 uA tail, output damper |
| `lte_buffer` | `vin vss ea out ibp ibn n2 n2c` | M13 lvt follower (W 200) with its n-well on `ea`, M11 (four strings of two fingers) and M12 (23 fingers), M14 (two strings of two) and M15 (11 fingers), Cc1 Rc1 Cc2 Rc2, R3 23.4 kOhm |
| `pass_device` | `vin gate vout` | pfet_01v8, 51 segments of 600 um, L 0.15 (30.6 mm), gate fringe from one extracted segment |
| `divider` | `top fb vss` | res_high_po units, 121 over 120, with a speed-up capacitor of about 2 pF across the upper string |
| `bias_mirrors` | `vin vss ibias vbp ibp ibn ibf` | cascode mirrors from the 2 uA bench current |
| `ceiling_clamp` | `vin vss ea gate vout ib` | NMOS pair comparing `ea` with a level 0.18 to 0.25 V under VIN, gate pull-up (8 to 10 uA) and output shunt, on the 2 uA `ibf` sink |
| `soft_start` | `vin vss ref out off` | RC filter on the reference, discharge switch held from the reference while VIN is low, and a second one while disabled |
| `enable` | `vin vss en off ibias ibin vbp ea gate vout` | Schmitt input on `en`, transmission gate on the bias pin, pull-ups on `vbp`, `ea` and the gate, output discharge |
| `current_limit` | `vin vss gate vout ea vbp off` | four sense fingers beside the pass device over a 75 Ohm source resistor, comparison pair against a matched resistor on 1 uA, 5.5 pF integrator, PMOS mirror pull-up onto `ea` |
| `source_follower` | `vin vss ea out ib` | comparison cell, M13's twin at the buffer's whole current |

## 2. Results

The table below gives the worst figure over the corners that each row names. Every figure comes
from the sign-off run `signoff run signoff/citron_rail.toml` that `make test` made under
`.ci/run` on a fresh clone at commit 4d5fb05. A figure marked extracted comes from the whole
regulator with the error amplifier, the LTE buffer and the bias mirrors simulated from their
extracted layouts (capacitance only), and the pass device, divider, soft start, ceiling clamp,
enable block, current limit and top level from their schematics. The pass device's schematic
carries the gate fringe of one extracted segment. The model's row compares the model (section 6
of the datasheet) with the extracted transistors at the same corner. The project's own rows add
room under the locked rows, the ceiling clamp, the false state, the enable input and the
current limit.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| `regulation_typical`, settled error in the load step | at most 36 mV | 12.1 mV | tt | extracted | met |
| `regulation`, settled error, both ESR values | at most 36 mV | 17.8 mV | ff_hot, ESR 10 mOhm | extracted | met |
| `undershoot`, 0 to 50 mA in 100 ns | at most 40 mV | 34.0 mV | tt, ESR 0 | extracted | met |
| `overshoot`, 50 to 0 mA in 100 ns | at most 40 mV | 18.8 mV | ff_hot, ESR 0 | extracted | met |
| `phase_margin`, every load and ESR | at least 45 deg | 55.7 deg | ss_cold, ESR 0, 50 mA | extracted | met |
| `startup_time` | at most 100 us | 63.2 us | ss_cold | extracted | met |
| `startup_peak`, both initial states | at most 1.26 V | 1.215 V | ff_hot | extracted | met |
| `quiescent_current`, every load | at most 90 uA | 84.4 uA | tt, 50 mA | extracted | met |
| `vout_low`, mean less 3 sigma | at least 1.164 V | 1.1698 V | ss_cold, 1.62 V | extracted | met |
| `vout_high`, mean plus 3 sigma | at most 1.236 V | 1.2308 V | ff_hot, 1.98 V | extracted | met |
| `psr` at 10 kHz, 50 mA | at least 35 dB | 38.3 dB | ss_cold, 50 mA | extracted | met |
| `buffer_zout_ratio` at 1 MHz, equal current, 1 and 50 mA | at most 0.25 | 0.228 | tt | extracted | met |
| `model_undershoot_error`, ESR 0 | at most 20 % | 13.3 % | ss_cold, ESR 0 | model against extracted | met |
| `output_noise`, 10 Hz to 100 kHz (stretch) | at most 80 uVrms | 59.3 uVrms | tt, 50 mA | extracted | met |
| `lte_loop_margin`, the buffer's own loop (project row) | at least 50 deg | 63.4 deg | ss_hot, no load | extracted | met |
| `false_state_margin`, M12 and the pull-up over M15 with M13 off, mean less 3 sigma (project row) | at least 0 uA | 7.19 uA | ss_cold, 1.62 V | extracted | met |
| `false_state_recovery`, output error 1.5 ms after a start from the false state, every sample (project row) | at most 5 mV | 0.013 mV | ss_hot, 1.62 V | extracted | met |
| `clamp_window`, the clamp's trip between no-load ea and the ceiling, mean less 3 sigma (project row) | at least 0 mV | 13.9 mV | ss_hot, 1.98 V | extracted | met |
| `clamp_idle`, the clamp's pull-up and shunt current at every load (project row) | at most 1 uA | 0.27 uA | tt, 1.98 V | extracted | met |
| `clamp_active`, the clamp's shunt current with no load (project row) | at least 30 uA | 1559 uA | ff_hot, 1.98 V | extracted | met |
| `clamp_loop_margin`, 0, 0.1 and 1.4 mA, both supplies (project row) | at least 48 deg | 74.8 deg | ff_hot, ESR 0, 1.4 mA, 1.62 V | extracted | met |
| `undershoot_room` (project row) | at most 36 mV | 34.0 mV | tt, ESR 0 | extracted | met |
| `phase_margin_room` (project row) | at least 48 deg | 55.7 deg | ss_cold, ESR 0, 50 mA | extracted | met |
| `buffer_zout_room` at 1 MHz, equal current, 1 and 50 mA (project row) | at most 0.23 | 0.228 | tt | extracted | met |
| `shutdown_current`, `en` low, output at 0 V (project row) | at most 1 uA at tt | 3.57 uA | tt | extracted | not met, listed |
| `shutdown_output`, open output with `en` low (project row) | at most 100 mV | 53.5 mV | ff_hot | extracted | met |
| `enable_startup_time`, from `en`, 0 and 50 mA (project row) | at most 100 us | 73.6 us | ss_cold, 50 mA | extracted | met |
| `enable_startup_peak` (project row) | at most 1.26 V | 1.218 V | ff_hot, no load | extracted | met |
| `enable_toggle_time`, `en` low for 2 us at 50 mA (project row) | at most 100 us | 73.8 us | ss_cold, 50 mA | extracted | met |
| `enable_toggle_peak` (project row) | at most 1.26 V | 1.201 V | ff_hot, 50 mA | extracted | met |
| `short_current_min`, into a short, both supplies (project row) | at least 75 mA | 128.1 mA | ff_hot, 1.98 V | extracted | met |
| `short_current_max`, into a short, both supplies (project row) | at most 200 mA | 166.1 mA | ff_cold, 1.62 V | extracted | met |
| `short_recovery_peak`, after the short (project row) | at most 1.26 V | 1.220 V | ff_hot, 1.98 V | extracted | met |
| `limit_off_margin`, trip load over 50 mA (project row) | at least 1.3 | 1.90 | ff_hot, 1.98 V | extracted | met |

Every row of the specification is met. The shutdown current at tt, 3.57 uA against 1 uA, is
not: it is the 30.6 mm pass device's leakage at L 0.15 with its gate at VIN, and the pending
list records it with its attempts. At ff_hot the shutdown current is 1.52 mA (row
`shutdown_current_corners`, printed at every corner). The run at 4d5fb05 failed only because
that pending row was not yet committed. The commits after it change the documents, the pending
list, the line transient testbench, a test and the cores that `make test` gives signoff, and
the runs at commits ad93c0e and 1905e93 passed with the same figures to the last digit
(section 4).

The sign-off extraction counts the MIM devices' plate-to-plate capacitance twice, which the
pending list records as a fault of the tool. Without it (`make plain-mim`, then `signoff sim
... loop` and `load_step` on those netlists at commit 574574a, before the enable block and the
current limit) the least phase margin was 55.90 deg and the largest undershoot 33.73 mV,
against 56.02 deg and 33.96 mV on the sign-off extraction then.

The model takes its parameters from block runs at each corner and predicts the undershoot
within 4.1 to 13.3 % of the transistors. It leaves out the speed-up capacitor across the
divider, the ceiling clamp, the enable block and the current limit, so its undershoot reads
high (datasheet, section 6).

An active-high `en` input now powers the regulator down: it opens the bias pin, pulls `vbp`,
`ea` and the gate to VIN, empties the soft start, resets the current limit and discharges the
output. The current limit copies the pass current with four fingers of the pass device whose
drains are on the output and whose source drop across 75 Ohm is compared with 1 uA in a matched
resistor, because at L 0.15 a copy with its drain elsewhere misstates the current by a factor
of two to four (*Ground-referenced current sense at L 0.15*). Above its set point it lifts `ea`
through a PMOS mirror, and the buffer raises the gate. It adds 1.9 uA to the quiescent current,
84.4 uA at tt and 50 mA, and costs 0.3 deg of outer margin. Both blocks were read by reviewers
before they were built (*citron-rail design review*, section 6), and the limit's set point
moves with mismatch by more than the rows show (ten samples at tt, 1.98 V: 112 to 171 mA into a
short and a trip of 1.60 to 2.74 times 50 mA).

The planted faults are caught. `fault_cc1_plate` (Cc1's top plates on vss in the schematic and
the layout) takes the zout ratio to 0.515 at tt, and `fault_mim_swapped` fails LVS of the LTE
buffer. `fault_tail_cut` (the six amplifier tail units at W 2.5 in place of W 10) fails the
undershoot at four corners (61.5 mV at tt with ESR 0 at commit 574574a). `fault_sense_width`
(the sense fingers typed at W 400 in place of W 40) takes the current into a short to 14.7 to
20.5 mA, under the 75 mA of `short_current_min` at every corner and supply (faults check of
the sign-off run at commit 4d5fb05).

## 3. Use

The two main commands are below. `make sim` builds the netlist and the drawn blocks' GDS, runs
the load step once at the typical corner with ESR 0 and prints its figures. `make test` runs
the unit tests of the measurement scripts, then `signoff run` on each configuration in
`signoff/`, then prints the pending list. Both stop with a plain message when `PDK_ROOT` does
not hold the SKY130 PDK or a tool is not on the PATH.

```
make sim
make test
```

`make netlist` writes `build/citron_ldo.spice` from the schematic (xschem in batch) and the
cells, and `make layout` the GDS of the drawn blocks. The benches in `benches/` are plain
ngspice decks that include it. They take the supply, the 0.6 V reference and the 2 uA bias
current from `benches/supply.spice`, the off-chip capacitor from `benches/capacitor.spice` and
the load step's stimulus from `benches/step_load.spice`. Each one can be run at one corner while
designing, for example `signoff sim signoff/citron_rail.toml loop --corner tt --at iload=0.05
--at esr=0`. The model is the command testbench `model` (`python3 -m citron.model_bench`), which
runs the block decks in `benches/model/` at the corner, fits `citron/model.py` and runs the
transistor step beside it. `signoff sim signoff/citron_rail.toml model --corner tt` takes about
a minute.

The sign-off extraction counts the MIM devices' plate-to-plate capacitance twice (*MIM
plate-to-plate capacitance counted twice*). `make plain-mim` writes netlists of the error
amplifier and the LTE buffer without that share into `build/extracted_plain/`, and any testbench
runs on them with `-D plain_error_amp=build/extracted_plain/error_amp.spice -D
plain_lte_buffer=build/extracted_plain/lte_buffer.spice`. `make pass-fringe` draws and extracts
one segment of the pass device and prints the gate fringe per um of width that its netlist
carries (*Pass gate fringe*).

`make layout-png` redraws the layout pictures in `doc/` from the built GDS, and `make plots`
redraws the datasheet's curves (`scripts/plots.py`, which starts one run for each curve and
corner and draws what the testbenches write). Both sets of pictures are generated files,
committed for the documents. Four longer runs stay outside CI, and each writes its figures
into a document.

| Target | Run | Document |
|---|---|---|
| `make mismatch` | mismatch drawn on one device group at a time, `dc` at tt with 30 samples | Output spread by mismatch group |
| `make crossings` | each block's shortest testbench at six corners that cross the ranges, from `benches/crossings.toml` | Crossings run |
| `make application` | dropout, line transient, start-up into 50 mA and with late sources, bias current and reference range, quiescent current over corners and temperature, the `en` thresholds, every corner (`build/application/tables.rst`) | datasheet, section 8 |
| `make cap-range` | `loop` at ff_cold and ss_hot, 0, 1 and 50 mA, over the output capacitor's value, ESR and ESL (`build/cap_range/`) | datasheet, section 8.6 |

The first two were not rerun on the present circuit. Both were last run on the circuit of commit 357789f
with the three drawn blocks extracted, before the pass device went to L 0.15 and the ceiling
clamp, the speed-up capacitor, the LTE buffer's strings, the enable block and the current limit
were added. The mismatch run
(commit 2311cac) gave an output sigma of 4.2 mV at tt, and the crossings run (commit 357789f,
its two block testbenches again at 2311cac) found every block working at every crossing, with
the zout ratio over 0.25 at the two hot crossings with low resistors, as the pending list
records. On the 8-core machine, beside other runs, the mismatch run took about 20 minutes with
four simulations at a time and the crossings run about 30 minutes with two.

## 4. Tools

The project was built and tested with the tools and versions below. The PDK is read from
`$PDK_ROOT/sky130A`.

| Tool | Version |
|---|---|
| ngspice | 45 |
| xschem | 3.4.7 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 |
| signoff | 1.6c |
| Python | 3.11, with numpy, scipy, control, matplotlib and pytest (and the klayout module for the layout pictures) |

`signoff` is the sign-off command. It judges the testbenches' figures against the
specification's limits at every corner, and runs DRC, LVS and extraction on the drawn blocks.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list. `.ci/run` installs the Python packages and calls `make test`,
and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

On a fresh clone with an empty HOME, `make sim` took 2 min 1 s of wall time on the 8-core
machine that the project is built on (commit ec30563), most of it in the one 760 us transient,
and 5 min 44 s at commit 54ed240 while a whole CI run shared the machine.
The whole of `.ci/run` on a fresh clone took 22 min 18 s at commit b9618fe, before the enable
block and the current limit. With them it took 33 min 1 s at commit ad93c0e and 30 min 5 s at
commit 1905e93, which gives signoff twice the machine's cores, because signoff splits its cores
evenly among the planted faults and runs each fault's corners in turn on its share. At 1905e93
the regulator's `spec` check took 1298 s and its `faults` check 422 s (773 s at ad93c0e), and
the three block configurations about a minute together. The same `spec` check took 1120 s at
ad93c0e with identical figures, and a lone `dc` run of the circuit of b9618fe took 7.2 s on the
machine during these runs against 4.95 s a run in the sign-off run at b9618fe, so the wall time
moves by several minutes with the machine's load. The 30 minutes that CI aims at are missed by
5 s in the faster run here, and the pending list records it. The lte_loop testbench finds its feedback
input by false position from the operating points it has already solved, in about 7 s a run
(LTE loop search for the set current too slow).

## 5. Layout

Each drawn block is placed and wired by one Magic script in `layout/`, with the PDK's device
generators and a few shared helpers in `layout/common.tcl`. `make layout` writes the GDS into
`build/gds/`, and CI builds it from the scripts, so no GDS or extraction output is committed.
Each block has its own sign-off configuration of kind analog, which runs DRC in the PDK's
KLayout deck and in Magic's full rules, LVS (Magic extraction, netgen) and one row on the
extracted block alone. The table below gives the status from the run of `.ci/run` at commit
5e656ea. The drawn blocks have not changed since.

| Block | Area (um2) | DRC | LVS | Own row | Verdict |
|---|---|---|---|---|---|
| `bias_mirrors` | 2,099 | clean | matched | `ibp_current`, 2.001 to 2.007 uA (1.8 to 2.2 uA) | PASS |
| `error_amp` | 8,784 | clean | matched | `amp_gain`, 34.10 dB at ff_hot against at least 35 dB (36.33 dB at best), listed | OPEN |
| `lte_buffer` | 11,857 | clean | matched | `zout_coupling_ratio`, the buffer against itself with its couplings open, 0.140 at worst (at most 0.25) | PASS |

The matching in each block is as follows. The amplifier's input pair is eight W 18 units in a
common centroid (A B B A B A A B) with end dummies, in its own n-well on `tail`. Its NMOS
mirror units sit in two rows of one pattern, the fold mirror in the order 8 9 9 8 8 9 9 8 and
the tail units in one row, each with end dummies. In the LTE buffer, XM11 (four strings of two
fingers in one row) sits between the two halves of XM12 and XM14 between the two parts of
XM15, M13 has its own n-well tied to `ea` and is drawn as two rows of 20 fingers, and the couplings and their 1.46 MOhm resistors sit beside the gates they serve. The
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
its agreement, and the application information. The review of the plan, with the test or run
that covers each finding, is in *citron-rail design review*. Both ends of the pass gate window
are analysed in *Pass gate window*, the gate fringe that the pass device's netlist carries is
derived in *Pass gate fringe*, the output spread of each mismatch group is in *Output spread by
mismatch group*, the crossings run is in *Crossings run*, and the enable input and the current
limit, with their power-down devices and the limiter's loop, are described in *citron-rail
enable and current limit*. Each design failure met so far has
a short note in `doc/failures/` with its cause and fix.
