# Gyrel

Gyrel is the core clock PLL of an accelerator tile. It synthesises 3.2 to 6.4 GHz in 800 MHz steps from a 400 MHz reference, on ASAP7 FinFETs at 0.70 V (0.665 to 0.735 V) from -40 to 125 C. It is an integer-N charge-pump PLL whose three-stage inverter ring runs from its own regulator. The regulator's output follows the loop-filter voltage with a gain of 1.25, so ripple on the shared rail reaches the ring only through the regulator's rejection. Gyrel is a pre-layout design on the kit's predictive models. Resistors and capacitors are ideal, and every net carries an estimated wire load.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► REG ──vreg──► RING core ──► restore ──clk_buf──► BUF ──► clkout (40 fF spine)
          ▲                                                                  │
          └── fdiv ◄── DIVN (÷4..8) ◄── DIV2 (÷2) ◄──── restore ◄──clk_div───┘
 BIAS: pump reference current (V/R), amplifier tails, regulator bleed, three vctrl presets
```

## Results

Every figure names the run that made it and whether it comes from transistors (schematic netlists written by xschem, simulated in ngspice), the schematic or the model. Nothing is drawn yet, so no figure comes from an extracted layout.

All figures below come from one run of `signoff run signoff/gyrel.toml`, bench `loop`, on the transistor netlists of every block (the schematics as xschem writes them, with estimated wire loads and no extraction). The bench first reads the ring with vctrl held, picks the band whose frequency at the middle preset is closest to 6.4 GHz, finds the vctrl for 6.4 GHz and the gain there, and sets the pump code for a 16 MHz crossover. It then runs the whole core at N = 16 from those codes and voltages, with the reference 100 ps behind the divider when the pump is enabled, for 250 ns.

| Row | Limit | tt (0.70 V, 25 C) | ss (0.665 V, 125 C) | ff (0.735 V, -40 C) |
|---|---|---|---|---|
| Lock: worst phase error, last 20 cycles (`lock_typical`, `lock_corners`) | 10 ps | 3.75 ps | 5.30 ps | 1.98 ps |
| Reference spur from the control ripple and the measured gain (`ref_spur`) | -35 dBc | -71.0 dBc | -59.8 dBc | -86.0 dBc |
| Power at 6.4 GHz, regulator and buffer included (`power`) | 15 mW | 1.41 mW | 1.07 mW | 2.00 mW |
| Static phase error, stretch (`static_phase_error`) | 3 ps | 3.60 ps | 4.66 ps | 1.96 ps |

The same run gives these operating points.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band chosen | 5 | 7 | 3 |
| vctrl for 6.4 GHz | 357.5 mV | 333.8 mV | 377.1 mV |
| Ring gain at the lock point (per volt of vctrl) | 27.0 GHz/V | 24.0 GHz/V | 26.1 GHz/V |
| Pump code (nominal current) | 23 (15.9 uA) | 22 (15.1 uA) | 29 (20.1 uA) |
| Time for the phase error to stay within 10 ps | 23.6 ns | 71.1 ns | 36.1 ns |
| Ring frequency at the middle preset, bands 0 to 7 | 3.26 to 7.97 GHz | 2.46 to 6.34 GHz | 4.28 to 10.14 GHz |

The static phase error misses its 3 ps stretch bar at tt and ss. The divider leads the reference there, and the PFD alone balances with fb about 1 ps early (block runs), so part of it is the PFD's own offset. The lock transient at tt is in `doc/plots/lock_tt.png`.

The specification's other rows are not met or not built yet. They are listed, each with its reason, in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and that list must be empty before a release. The corners and rows are in `signoff/gyrel.limits.toml`, an equal copy of the locked limits, and `signoff/gyrel.toml` adds the cells, their netlists and the benches.

## Using it

The tools are ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit under `$PDK_ROOT`, xschem, GNU Make, Python 3.11 with the packages in `requirements.txt`, and `signoff`.

| Command | What it does |
|---|---|
| `make netlists` | Writes the SPICE netlist of each leaf cell from its xschem schematic into `build/netlist/` |
| `make lock` | Runs the closed loop at typical (`signoff sim signoff/gyrel.toml loop --corner tt`) and writes the lock transient to `doc/plots/lock_tt.png` |
| `make check` | Netlists and the pytest tests of the measurement code |
| `make test` | What CI runs: `make check`, then `signoff run signoff/gyrel.toml` whole, then prints `signoff/pending` |

`.ci/run` installs the Python packages, then calls `make test`. It passes with an empty HOME.

## Design

The leaf cells are xschem schematics in `xschem/`, drawn with the project's own ASAP7 device symbols in `xschem/asap7/` (the fet symbols write junction areas from the fin count). `spice/gyrel_core.spice` is the hand-written top level, with 1 fF times `wire_scale` on every net between blocks. Inside each cell every net carries 0.15 fF times `wire_scale`.

| Cell | Ports | Content |
|---|---|---|
| gyrel_pfd | ref fb en up upb dn dnb vdd vss | Tri-state PFD with an OAI21 reset of about 40 ps, held in reset while en is low |
| gyrel_cp | up upb dn dnb ibias iamp icp6..icp0 vctrl en vdd vss | Drain-side current steering with half-size dummies, a 7-bit down DAC of 0.7 uA a step, a servo on the up sources' gate that updates only while up and dn are both idle and is preset to its load diode while en is low, and a unity-gain amplifier on the off branch |
| gyrel_lf | vctrl vpre hold vdd vss | 3.8 kOhm and 15.7 pF in series, 0.33 pF across, and rvt transmission gates that tie vctrl and the C1 node to vpre during hold |
| gyrel_reg | vctrl vreg ibias ibleed band2..band0 en vdd vss | Five-transistor error amplifier, 720-fin slvt pass device, divider for vreg = 1.25 vctrl, 80 pF on vreg and a band-switched bleed |
| gyrel_ring | vreg band2..band0 clk_div clk_buf vdd vss | Three slvt stages at 80 nm with seven thermometer legs, and two AC-coupled restoring stages on vdd |
| gyrel_div2 | clk q vdd vss | TSPC divide-by-2 |
| gyrel_divn | clk sel2..sel0 fdiv vdd vss | Self-starting single-phase counter by 4 to 8 (sel = M - 4) |
| gyrel_bias | en hold presel1 presel0 ibias_cp ibias_reg ibias_amp ibleed vpre vdd vss | V/R pump reference (vdd/2 over 70 kOhm), four 5 uA outputs, and the three presets as fractions of vdd |
| gyrel_buf | in out vdd vss | Four tapered inverters into the 40 fF spine |

Three ports differ from the plan. Buses are written as single nets, most significant bit first (icp6 to icp0), because ngspice does not take bracketed node names well. gyrel_cp has a second bias input, iamp, for its amplifiers' tails, which the plan's bias cell already makes (ibias_amp). gyrel_lf has a vdd port, so that it can make the complement of hold for its transmission gates.

## Simulation cost

The settling run at tt, the whole core on transistors for 250 ns after the pump is enabled (about 270 ns in all, 3.1 ps steps), took 733 CPU seconds on one core, and the whole `loop` bench with its characterisation runs 1190 s (`signoff run`, bench `loop`, tt). ss and ff took 659 s and 757 s for the settling run. That is well under the 30 minutes a corner at which the plan switches to a behavioural settling run, so every figure above comes from the whole transistor run. The behavioural blocks in `spice/behavioural.spice` are used only to bring the loop up by hand (`python3 benches/loop.py --behavioural ...` under a signoff environment) and every printed set of figures says how many blocks were behavioural.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while building the blocks and closing the loop, with cause and fix.
- `doc/unbuilt.rst`: the rules that the parts not built yet must follow.
- `signoff/pending`: every row, bench and fault not yet met or built.

## Repository

| Folder | Content |
|---|---|
| xschem/ | Leaf cells and their symbols, device symbols, xschemrc |
| spice/ | Top level, and the behavioural blocks used to bring the loop up by hand |
| benches/ | The characterisation script (bench `loop`) and the lock plot |
| model/gyrel/ | Measurement code: raw files, edges, phase error, spurs, pump mismatch, power |
| tests/ | pytest tests of the measurement code, with cases/, fixtures/ and faults/ |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Design review, design failures and plots |
