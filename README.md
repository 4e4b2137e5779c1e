# citron-rail

citron-rail is a 1.2 V, 50 mA low-dropout regulator on SKY130 for the SRAM and clock domain of
an edge inference accelerator. It runs from VIN 1.62 to 1.98 V over -40 to 85 C with 1.8 V
devices only, and is stabilised by a 1 uF off-chip capacitor. The pass gate is driven by a
low-impedance transient-current enhanced (LTE) buffer, a source follower whose mirror load and
shunt device are driven from its drain through two RC couplings. The buffer lowers the gate
node's impedance at fixed quiescent current, so the gate pole stays well above crossover and
the output capacitor sets the dominant pole at every load.

## 1. Blocks

The regulator is built from five blocks, shown below with the comparison follower that the
LTE buffer is measured against.

```
 VIN ──┬────────────────┬────────────────────────┬────────────────┐
  ┌────┴───────┐  ┌─────┴──────┐   ea    ┌───────┴───────┐  ┌─────┴──────┐
  │bias_mirrors├─▶│ error_amp  ├────────▶│  lte_buffer   ├─▶│pass_device │ gate
  └────┬───────┘  │ inp = fb   │         │ M13 follower, │  └─────┬──────┘
   IBIAS          │ inn = vref │         │ M12, M15, Cc  │        │ VOUT ── 1 uF, ESR, 1 nH
                  └─────▲──────┘         └───────────────┘        │      └─ load
                        │ fb       ┌─────────┐                    │
                        └──────────┤ divider ├─ VSENSE ◀──────────┘
                                   └─────────┘
```

The blocks are listed in the table below. Each is one hand-written SPICE subcircuit in
`cells/`, except the divider and pass device, whose regular netlists are typed out by the
scripts in `scripts/`. The top level `citron_ldo` (`vin vout vsense vref ibias vss`) is an
xschem schematic in `xschem/`, also typed out by a script.

| Cell | Ports | Content |
|---|---|---|
| `error_amp` | `vin vss inp inn out vbp` | current-mirror OTA, pfet_01v8_lvt pair, output damper |
| `lte_buffer` | `vin vss ea out ibp ibn` | M13 lvt follower, M11/M12 and M14/M15 mirrors, Cc1 Rc1 Cc2 Rc2 R3 |
| `pass_device` | `vin gate vout` | pfet_01v8, 60 segments of 600 um, L 0.18 (36 mm) |
| `divider` | `top fb vss` | res_high_po units, 61 over 60 |
| `bias_mirrors` | `vin vss ibias vbp ibp ibn ibf` | cascode mirrors from the 2 uA bench current |
| `source_follower` | `vin vss ea out ib` | comparison cell, plain follower at the buffer's whole current |

## 2. Results

The figures below are the worst over the corners that each row names. They come from the
schematic with estimated wire loads, in the sign-off run `signoff run
signoff/citron_rail.toml` of the commit that carries this table. No block is drawn yet, so no
figure comes from an extracted layout, and the model does not exist yet. Rows that miss are
listed in `signoff/pending` with their attempts.

RESULTS_TABLE

## 3. Use

The two set-up commands are below. `make sim` runs the load step at the typical corner and
prints its figures. `make test` runs the unit tests of the measurement scripts, then `signoff
run` on each configuration in `signoff/`, then prints the pending list.

```
make sim
make test
```

`make netlist` writes `build/citron_ldo.spice` from the schematic (xschem in batch) and the
cells. The benches in `benches/` are plain ngspice decks that include it, and each one can be
run at one corner while designing, for example `signoff sim signoff/citron_rail.toml loop
--corner tt --at iload=0.05 --at esr=0`.

## 4. Tools

The project needs ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy,
scipy, control, matplotlib and pytest, and `signoff`, the sign-off command, which judges the
benches' figures against the specification's limits at every corner. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list. `.ci/run` installs the Python packages and calls `make test`, and fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.

SIGNOFF_TIME
