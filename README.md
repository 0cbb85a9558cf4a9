# Suctrak

Suctrak is a differential self-capacitance touch converter IP in IHP SG13G2 (1.2 V, sg13_lv
devices). It scans a pair of touch pads, typically at 38 Hz, turns their capacitance difference into
a 10-bit code and wakes a sleeping controller. Its main figure is the average power per pad pair.

The converter tracks. Each conversion starts from the previous code and moves the CDAC one fine LSB
per comparison, up when pad 1 sits below pad 2 and down otherwise, and stops after three sign
changes of the comparator. A pad pair that has not changed therefore costs four comparisons. The
technique follows "A 15-nW per Sensor Interference-Immune Readout IC for Capacitive Touch Sensors"
(Hussaini et al., IEEE Journal of Solid-State Circuits, 2019, Section III.A).

## Block diagram

```
             vref                         vdd (always on)                      vddl (gated)
              |                            |                                    |
   pad1 --+---+-------------------+        |   +--------------------------------+-----------+
          |   pad_frontend         |<-reset-+---|  logic (SystemVerilog, d_cosim)             |
   pad2 --+-- reset switches, Cz   |<-pull--+-- |  tracker, counter, wake                     |
          |   and its driver       |   isolation|  restores the kept values on its first tick |
          +-- cdac_coarse  <-- c1,c2 -- cdac_driver <-- code ---------------------------------|
          +-- cdac_fine    <-- f1,f2 --         |                                             |
          +-> comparator --outp/outn------------+----------------------------------------->   |
                 ^   clk <-- strobe             |  step --> delay_short --> tick -------->    |
                                                |  req  --> delay_settle --> sampled ---->    |
   scan --> logic_power: header vdd -> vddl,    +---------------------------------------------+
            ready, 30 pF on vddl                        | save, new values       ^ kept values
   rst_n, ack --> keep: 21 low-leakage latches <--------+------------------------+
                  --> coarse[3:0], fine[5:0], done, overrun, wake
```

The logic runs on vddl, which logic_power switches on from a scan edge to the end of the logic's
work, and keep holds what must survive between scans and drives the output pins. Every logic
output that reaches an always-on block passes a kit isolation gate on ready (the logic's control
outputs are active low, and cdac_driver takes the inverted code), every analog output reaches the
logic through a bridge with its threshold at vdd/2, and the logic's own input buffers sit on vddl.
The comparator's clock is the logic's strobe, the settled request gated by pull, so the settling
delay that times the pads' return to ground at the end of a conversion fires no decision.

| Block | File | Contents |
|---|---|---|
| `pad_frontend` | cells/pad_frontend.sp | reset switch a pad, Cz = 2 x 4.6 pF of cap_cmim a pad, Cz driver on the vref rail |
| `cdac_coarse` | cells/cdac_coarse.sp | 2 x 15 units of 342 fF (32 extracted fine units), bits of 1, 2, 4 and 8 units, one instance a unit |
| `cdac_fine` | cells/cdac_fine.sp, layout/cdac_fine.py | 2 x 63 units of 10.3 fF, bits of 1 to 32 units, 54 shorted dummies, drawn as one common-centroid array and simulated as extracted |
| `cdac_driver` | cells/cdac_driver.sp | ten plate drivers, one a bit, each driving its side 1 and side 2 plates on the vref rail, gated by pull, with a slowed final fall |
| `comparator` | cells/comparator.sp | double-tail dynamic comparator with a PMOS input pair, outputs reset low |
| `delay_settle` | cells/delay_settle.sp | current-starved delay for pad settling, slew-limited trip and output ramp, fast reset edge, bias gated by run |
| `delay_short` | cells/delay_short.sp | current-starved delay that paces the logic's handshake |
| `logic_power` | cells/logic_power.sp | PMOS header from vdd to vddl, 30 pF of cap_cmim on vddl, power = scan OR busy, ready once vddl is up |
| `keep` | cells/keep.sp | 21 low-leakage latches for the code, the wake sum and its sign, a pending touch, wake and the outcome, written through transmission gates while save is high |
| `suctrak` | cells/suctrak.sp | the blocks, the logic through d_cosim, isolation gates, kit buffers and bridges |
| `tracker`, `counter`, `wake` | rtl/ | conversion sequencer with the comparator strobe, save, busy and the restore, coarse-fine counter, touch wake-up; `suctrak_logic` is the synthesisable top, and `gated_logic` and `suctrak_cosim` its simulation wrappers, which take its state away at every power-down |
| model | model/ | real-number model of the analog blocks around the same logic, with the track sequence and the linearity sweep |

## Results

The results come from the `signoff run` of both configurations in one .ci/run on a clean clone of
commit 2794740 on 8 cores, which took 80 minutes (4772 s); every row's figure equals that of the
CI run of commit f1d1232 to its printed digits. The fine CDAC is simulated as
extracted from its layout, every other block on the schematic: hand-written SPICE with junction
areas and estimated wire loads. A row's worst corner is given, and its margin to the limit. The Suctrak datasheet holds
the same figures with the plots.

| Row | Limit | tt | ss_cold | ff_hot | Worst corner, margin |
|---|---|---|---|---|---|
| function_tt | 0 mistracks of 8 | 0 | | | tt, met |
| function | 0 mistracks of 8 | 0 | 0 | 0 | every corner, met |
| step_3pf | +-2 LSB | -0.44 LSB | -0.98 LSB | -0.27 LSB | ss_cold, 1.02 LSB |
| coarse_step_time | 10 us | 3.65 us | 5.23 us | 3.32 us | ss_cold, 4.77 us |
| interferer | 1 LSB | 0 LSB | 0 LSB | 0 LSB | every corner, 1 LSB |
| offset | 8 mV sigma | 1.70 mV, 30 samples | | | tt, 6.30 mV |
| dnl | 1 LSB | 0.125 LSB, 20 samples | | | tt, 0.875 LSB |
| inl | 2 LSB | 0.324 LSB, 20 samples | | | tt, 1.676 LSB |
| model_agreement | 1 LSB | 1 LSB | 1 LSB | 1 LSB | every corner, met at the limit |
| power | 45 nW | 8.87 nW | | | tt, 36.13 nW |
| power_stretch (stretch) | 25 nW | 8.87 nW | | | tt, 16.13 nW |
| logic_bench | 0 failed checks | 0 of 11399 | | | met |
| logic_reset | 0 unknown outputs | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_setup | 0 ns at least | 1.825 ns (fast; 3.250 ns slow) | | | fast Liberty, met |
| flow_hold | 0 ns at least | 0.003 ns (slow; 0.034 ns fast) | | | slow Liberty, 3 ps |
| staircase_balance (project) | 2 LSB | 1.43 LSB | 0.72 LSB | 1.33 LSB | tt, 0.57 LSB |
| staircase_overruns (project) | 0 | 0 | 0 | 0 | met |
| pad_excursion (project) | -300 mV at least | -120.0 mV | -62.2 mV | -209.4 mV | ff_hot, 90.6 mV |
| fine_dnl (cdac_fine) | 1 LSB | 0.080 LSB, 20 samples | | | tt, 0.920 LSB |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| largest code error against the balance code | 0.55 LSB | 0.60 LSB | 0.66 LSB | track |
| lowest pad voltage (pad_min_mv) | -121 mV | -59 mV | -188 mV | track (14.6 pF scan) |
| fine LSB at a pad sum of 18.4 pF | 43.83 fF | 46.17 fF | 41.51 fF | step |
| coarse unit in fine units (coarse_to_fine) | 32.01 | 32.20 | 31.78 | step |
| transistor run of the staircase (ngspice CPU with KLU, 13 runs on 8 cores) | 1896 s | 2402 s | 1873 s | staircase |
| conversion energy of an unchanged pad pair | 25.52 pJ | | | power |
| always-on sleep, both rails at 1.2 V | 3.83 nW (3.18 nA from vdd, 0.01 nA from vref) | | | power |
| header off, rail recharge | 0.62 nW, 1.77 nW | | | power |
| routed logic: leakage while on, switching, nets' recharge | 0.04 nW, 1.42 nW, 0.22 nW | | | power |
| routed logic: cells, registers, clock buffers, hold buffers | 399, 32, 12, 23 | | | flow |

The code error is the capacitance between a conversion's code and its balance code, in fine units,
with only switched capacitance counted as CDAC and the coarse and fine units taken apart from the
run's own meters (design notes, Drawn fine CDAC). A tracking conversion ends on one of the two codes
beside its balance, so errors up to 1 LSB are its quantisation.

The average power is 8.87 nW at tt against 45 nW and the 25 nW stretch (8.8735 nW in the CI run,
8.8732 nW with the power bench's smooth scan edges of commit 79eb71d): conversion 0.97 nW
(25.52 pJ at 38 Hz), always-on sleep 3.83 nW, the header's off current 0.62 nW, the recharge of
the 30 pF rail 1.77 nW, the logic's leakage for the 20 us that it is on 0.04 nW, its switching
1.42 nW and the recharge of its nets 0.22 nW. The logic is switched off between scans, and keep
holds the code and the wake state in 21 latches on the always-on supply. At ff_hot the same bench
gives 295 nW, 97 % of it the always-on blocks and the header leaking at 85 C, and at ss_cold
4.02 nW, 93 % of it the charge moved at each scan (`signoff sim signoff/suctrak.toml power
--corner C` on commit 79eb71d). The sleep bench gives 0.24 nA for every always-on block together
at ss_cold against 4.22 nA at tt and 220 nA at ff_hot. The staircase (model_agreement) runs six
levels one coarse LSB apart at a constant pad sum, on the transistors and on the model with its
values simulated at the same corner; the two agree to 1 LSB, the limit, at every corner, one code
of quantisation with no margin.

The planted faults are all caught. ungated_plates (plate drivers that ignore pull) gives 8 mistracks of 8 on function_tt at tt (code error up to 152 LSB), wide_coarse_units (every coarse unit drawn two fine units large) moves dnl to 1.84 to 1.93 LSB over its 20 samples, carry_reload (the carry reloading fine 32 in place of 31) fails 262 checks of the logic bench, open_pull_isolation (pull's isolation gate enabled for good, so pull follows the unpowered logic's middle level between scans) reads 76296 nW on the power row, and the fine CDAC's layout fault neighbour_bit_unit moves fine_dnl to 1.96 to 2.00 LSB. Both configurations end in `SIGNOFF PASS`, and .ci/run
ends with pytest's `155 passed`. What stays open is in signoff/pending, which `make test` prints
after the verdicts: the scan timer, not built yet; the CI time; and four findings that are not rows of the specification (the solver triggers paced rather than
removed, the model's missing cross-coupling, switching power without glitches, the lag after a
long run of steps).

The whole .ci/run took 80 minutes (4772 s; spec checks 3011 s, faults 1689 s) on 8 cores, against
138 minutes for commit f1d1232, but over the 60 minutes aimed at here and the specification's aim
of 30. From its 33rd minute on, single runs of this project used one of the cores that the CI
left idle (cuts of the power bench, then the power bench at three corners for the datasheet). Every
run now uses KLU: the default sparse solver's factorisation took half of every iteration at ss_cold,
and the staircase at ss_cold fell from 5225 to 2402 CPU-seconds of ngspice. The spec checks end
with that staircase, and the faults rerun the track bench at tt (about 28 minutes with ungated
plates). The power domains took the converter from about 359 to 656 transistors; what remains is
a cheaper comparison: a delay_short that the solver can cross in longer steps, and fewer devices
evaluated at every point (design notes, Transient runs; signoff/pending, ci_time).

![Track bench at tt](doc/track_tt.png)

The track bench at tt from the same run (scripts/plot_track.py): the code against the balance code
of each scan's own simulated capacitors, each comparator decision as the code step it made, the
pad voltages and the scan and pull signals. The sequence holds equal pads, then the two common-mode
ends, then a difference held over three scans, a step of one coarse LSB and back.

![Average power at tt](doc/power.png)

The power bench's breakdown from the same run (scripts/plot_power.py). The datasheet holds the
other plots: the transfer curve at three corners, DNL and INL, conversion time against code
change, the one-pad compression, the drawn array and the routed logic.

Block figures from `signoff sim benches/blocks.toml BENCH --corner C` (block benches on the
schematic): the comparator's with the latch capacitors of commit 7929691, delay_settle's from the
runs of commit bc7f68c (its cell has not changed since; ss_cold and ff_hot were run again on commit
9a48bf6 and gave 102.0 and 64.0 ns), and delay_short's with its detector capacitors, from runs of
commit 3856eb9, the cells of which are unchanged since (delay_settle read 71.1, 101.9 and 64.0 ns in
the same runs):

| Block | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator | decision time at 0.30 V / 0.65 V common mode | 2.15 / 3.13 ns | 3.32 / 16.87 ns | 1.57 / 1.87 ns |
| comparator | decision time at 0.40 vref | 2.25 ns | 3.60 ns | 1.61 ns |
| comparator | input noise at 0.49 vref, an estimate from .noise | 175 uV | 128 uV | 214 uV |
| comparator | offset sigma, 30 samples, at 0.30 / 0.65 / 0.38 V | | 1.46 / 1.30 / 1.38 mV | |
| delay_settle | rising delay | 71.1 ns | 102.0 ns | 64.0 ns |
| delay_short | rising / falling delay | 6.78 / 6.56 ns | 12.91 / 12.62 ns | 5.06 / 4.78 ns |

The comparator's noise is an estimate from .noise, because ngspice has no periodic noise analysis.
The same benches at the crossings of the specification's ranges, and the settling residues, are
in Crossings and in the design notes (Settling and decision budget).

## Fine CDAC layout

![Fine CDAC array](doc/cdac_fine.png)

The fine CDAC pair is drawn by layout/cdac_fine.py with gdstk, 74.88 um x 45.00 um, and the
picture comes from scripts/plot_array.py, which reads the same placement. The 2 x 63 units of
10.3 fF sit in an 8 x 16 core, each side in alternate column pairs, and every bit but bit 0 is
placed point-symmetric about the centre. A ring of 52 dummies and the core's two spare places are
tied to vss. Each side's top plates are TopMetal2 straps on one bus, and every unit's bottom plate
reaches its bit through the same Metal4 stub and Metal3 tracks of equal length, so every bit sees
the same wiring. signoff/cdac_fine.toml holds the array to zero DRC errors, an LVS match, and
fine_dnl on the extracted, mismatched pair. In the `signoff run` of CI (commit 2794740) it passed
all three, fine_dnl at most 0.080 LSB over 20 samples at tt, and the planted layout fault (a unit of
bit 1 wired to bit 2) moved it to 1.96 to 2.00 LSB. `signoff run` draws the mismatch samples at
tt only, so the other corners come from `signoff sim signoff/cdac_fine.toml bits --corner C
--samples 20`: at most 0.076 LSB at ss_cold and 0.084 LSB at ff_hot. The extracted unit is
10.68 fF at tt, 11.66 fF at ss_cold and 9.69 fF at ff_hot, and every converter bench simulates
this extracted netlist.

## Use

Two commands do all the set-up on a fresh machine with the kit under `$PDK_ROOT`:

```
make track     # the tracking sequence at typical, with its codes conversion by conversion
make test      # signoff run on every configuration in signoff/, then the project's own tests
```

`make track` prints one line a conversion: the sensor capacitances, how the conversion ended, its
time, its code, the balance code of its own simulated capacitors, and the error. It runs the whole
circuit on transistors on one core: the track bench at tt took 32 minutes in the CI run of commit
2794740, beside twelve other runs on 8 cores, and 21 minutes beside three. `make test` ends with pytest's own summary, after the `signoff
run` verdict lines and the list of open items.

`make model` prints the same table for the same sequence on the behavioural model in under a second,
so it is the quick first run. The model (model/suctrak_model.sv) solves the charge balance of each
pad with every CDAC bit as its own value, and drives the logic of rtl/ itself, so the logic under
the model is the logic on silicon. Its parameters are in model/typical.params, simulated from the
blocks at typical by the linearity bench (the command is the file's first line). The balance code
counts switched capacitance only, with the coarse and the fine unit apart, in the model as in the
transistor benches' report. `make leakage` synthesises the logic onto the kit's cells and prints
its cell and register counts and its Liberty leakage at typical, slow and fast, a design aid that
gates nothing. `make flow` runs the kit's stock OpenROAD flow on the logic in build/flow and prints
its violations, its setup and hold slack at the slow and fast Liberty and its cells.

Every converter deck in benches/ can also be run by hand with plain ngspice at typical.
`make hand BENCH=track` (or step, interferer, power) runs exactly this, then the report (for power,
the figures of its log):

```
make logic extracted
mkdir -p build/hand/track
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/hand/track/
printf 'set num_threads=1\noption method=gear reltol=3e-4 xtrtol=7 abstol=1e-10\n' >> build/hand/track/.spiceinit
ln -sfn ../../.. 'build/hand/track/$root'
cd build/hand/track && PDK=ihp-sg13g2 ngspice -b ../../../benches/track.sp > run.log
```

The link named `$root` stands in for the project's root, which signoff substitutes in the fixture's
d_cosim model line, and the options are those of signoff/suctrak.toml. `make extracted` draws the
fine CDAC and extracts it to build/extracted/cdac_fine.spice, which the fixture includes. The
schedule of each deck (scan timing, the sensor capacitance of each scan) is in its `.param` lines.

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim bridge to Icarus,
Icarus Verilog, Yosys, OpenROAD with OpenSTA and KLayout and the stock OpenROAD flow under
`$FLOW_HOME` (for the routed logic), Python 3 with pytest and gdstk (matplotlib for the plots), the
IHP SG13G2 kit, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top |
| layout/ | the gdstk script that draws the fine CDAC pair (`make layout`) |
| rtl/ | synthesisable SystemVerilog of the logic, and its co-simulation wrapper |
| flow/ | the stock OpenROAD flow's config.mk, the constraints, and run.py, which runs the flow in a folder of its own and times and counts the routed logic (`make flow`) |
| model/ | real-number SystemVerilog model of the analog blocks, its parameters at typical, and its benches |
| benches/ | ngspice decks, the shared fixture and run file of the converter decks, the linearity and logic command benches, and benches/blocks.toml for block runs and crossings |
| scripts/ | the report that turns a converter run into its figures, the logic's leakage and power, and the datasheet's plots (each script names its input) |
| sizing/ | one ngspice sweep a script (gm/ID, switch, leakage, comparator operating point, finger width, delay), tables written to build/ by `make tables` |
| signoff/ | configuration, the copies of the locked limits, and the pending list |
| tests/ | unit tests, logic testbenches, planted faults, and the reduced solver case in tests/cases |
| doc/ | datasheet with its plots, design review table, design notes and crossings |
