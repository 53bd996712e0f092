# WOOL

WOOL is a Magic Tcl library of analog layout primitives on SKY130 and the
blocks built from them, with xschem schematics and ngspice benches. Its first
block, `wool_vco`, is a temperature-stable relaxation voltage-to-frequency
converter for sensor interfaces, after "A Design of CMOS VCO Using Bandgap
Voltage Reference" (Choi, 2003; Korean, title translated):

    f = Vin / (2 R C (Vref1 - Vref2))

The specification is `signoff/wool.limits.toml` (a locked copy, never edited
here); what is not met or not built yet is listed in `signoff/pending`.

## What is built

| cell | kind | file | default instance |
|---|---|---|---|
| `wool_guard_ring` | primitive | `lib/wool_guard_ring.tcl` | p+ substrate tap ring around a 20 x 20 um box |
| `wool_res_array` | primitive | `lib/wool_res_array.tcl` | 32 res_xhigh_po units (w 1.41, l 21 um) in series, about 0.99 MOhm, taps every 4 units, dummies at the row ends, in a guard ring |
| `wool_mim_array` | primitive | `lib/wool_mim_array.tcl` | 4 x 6 cap_mim_m3_1 units of 10 x 10 um, about 4.95 pF, in a ring of dummy units |
| `wool_pnp_cc8` | primitive | `lib/wool_pnp_cc8.tcl` | 3 x 3 pnp_05v5_W3p40L3p40, centre the 1x device, the ring of eight the 8x device (`-ratio 4`: the four edge centres), a ring of 16 dummy units, in a guard ring |
| `wool_mirror` | primitive | `lib/wool_mirror.tcl` | pfet_01v8_lvt mirror 1:1:2 of w 2, l 4 units, interdigitated, a dummy at each row end, optional cascode row, in an n-well ring (`-flavour pfet_01v8` with `-diode 0` for a mirror driven from outside) |
| `wool_diffpair_cc` | primitive | `lib/wool_diffpair_cc.tcl` | nfet_01v8_lvt pair, two rows A B B A / B A A B of w 4, l 1 units, dummies at the row ends, tail brought out, in a guard ring (`-flavour p` for pfet_01v8_lvt; `-vt std` for nfet_01v8 or pfet_01v8) |
| `wool_ref` | block | `cells/wool_ref.tcl`, schematic typed out by `xschem/wool_ref.py` | PTAT and CTAT references, the window current Iw, Vref2 and three bias currents, with start-up (`doc/wool_ref.md`) |
| `wool_comp_n`, `wool_comp_p` | block | `cells/wool_comp.tcl` (one table, two flavours), schematics typed out of that table by `xschem/wool_comp.py` | threshold comparators at Vref1 (N input) and Vref2 (P input): preamplifier on diode and cross-coupled MOS loads, second stage, a common source that copies its mirror, inverters; a bias port that takes a Vin-tracking current (`doc/wool_comp.md`) |
| `wool_v2i` | block | `cells/wool_v2i.tcl`, schematic typed out of its table by `xschem/wool_v2i.py` | V-to-I converter: rail-to-rail op-amp forcing Vin across R, cascoded charge and discharge copies, switches and dumps (`doc/wool_v2i.md`) |
| `wool_dac6` | block, schematic only | schematic typed out by `xschem/wool_dac6.py` from `sizing/design.json` | 6-bit trim DAC: the window string fed by Iw on top of Vref2, a binary tree of lvt transmission gates to Vref1 (`doc/wool_vco.md`) |
| `wool_vco` | top, schematic only | schematic typed out by `xschem/wool_vco.py` | the whole converter: wool_ref, wool_dac6, both comparators, wool_v2i, the timing array, a NOR latch and buffer in sky130_fd_sc_hd cells; trim code on ports (`doc/wool_vco.md`) |

Each primitive is a Tcl proc with named parameters and defaults
(`wool_res_array -units 16 -l 10`, `wool_pnp_cc8 -ratio 4`), drawing devices with Magic's own kit
generators and adding its own wiring, dummies and rings; a parameter outside
the kit's rules stops the script with an error naming the parameter. Each
default instance is a cell of the sign-off library, with an xschem schematic
and symbol in `xschem/` written apart from the layout. Figures of the cells
against hand calculation are in `doc/primitives.md`.

## Set-up

WOOL needs, on PATH: Magic, Netgen, xschem, ngspice, KLayout (its Python
module), GNU make and patch, Python 3 with the packages of `requirements.txt`,
and the sign-off tool **`signoff`**, which judges what the project builds
(DRC, LVS, extraction, the specification rows, the planted faults). Only a
last line of **SIGNOFF PASS** from `signoff run signoff/wool.toml` is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list,
which is not a sign-off.

`PDK_ROOT` must name the folder that holds `sky130A`.

    python3 -m pip install -r requirements.txt

## The two commands

    make         # every GDS (build/gds/) and netlist (build/netlist/) from source
    make test    # pytest, the own structure check, then signoff run signoff/wool.toml

The sizing study (`make sizing`) takes the kit's temperature behaviour from
ngspice and solves the window, full scale, trim and resistor partition from
the reference paper's equations. It writes `sizing/design.json` and
`doc/sizing.md`, and `make test` reruns it and fails when the committed files
would change.

Other targets:

| target | what it does |
|---|---|
| `make check-structures` | every guard ring closed around all devices, a dummy at both ends of every row (`checks/structures.py`) |
| `make figures` | the extracted R, C and VBE-difference figures of `doc/primitives.md`, wool_ref's Iptat against dVBE over R1, and wool_v2i's Ich against Vin over R summed from the extracted lines |
| `make kit-res-tc` | the resistor's temperature behaviour in the kit's two model sets |
| `make cost` | CPU time of the old and new resistor partitions in ngspice (`doc/ci.md`), outside CI |
| `make crossings` | the benches of wool_ref, the comparators and wool_v2i at the process, temperature, supply, R and C crossings that no corner holds, on the extraction of the last sign-off run, outside CI |
| `make drift-applied` | wool_vco's drift bench at each corner with the kit's older model set, which applies the resistor TC; fails above the drift row's limit (the own check under that row's `tool:` row), outside CI |
| `make transfer-full` | wool_vco's transfer bench with ten points of Vin at each corner, after `signoff sim signoff/wool.toml transfer --schematic`, outside CI |
| `make vco-crossings` | wool_vco's transfer bench at the crossings that no corner holds, outside CI |
| `make vco-study` | the time-step study of wool_vco's transient points, outside CI |
| `make vco-settle` | wool_ref's settling inside the converter after the 1 us and 20 us power-up ramps, at seven corners on the schematic, outside CI (where vco_start's windows come from) |

CI is `bash .ci/run`: it installs what it uses, builds everything from source,
runs `make test`, prints a table of CPU seconds by bench and fault,
`signoff/pending`, and its own CPU seconds and wall time as its last two lines
(`doc/ci.md`).

## Layout of the repository

    lib/       Magic Tcl primitives, one cell per file; wool.tcl (helpers), build.tcl (driver)
    xschem/    schematics and symbols; xschemrc
    sizing/    sizing study (extract.py, solve.py, loop.py, paper.py, cost.py); design.json (generated)
    checks/    own layout-structure check (guard rings)
    benches/   ngspice decks and figure scripts; conditions.inc holds the bench conditions
    signoff/   wool.toml, wool.limits.toml (locked copy), pending
    tests/     pytest; tests/cases/ own inputs, tests/faults/ deliberate test bugs
    doc/       primitive figures, sizing report, design review table, CI time
    .ci/       run (the CI script), cpu.py (CPU total, samples and table)
