# SAFLO

SAFLO is the column converter of a skin-worn laser Doppler perfusion imager. It is
a single-ended 10-bit successive-approximation ADC with one redundant step, built
in SKY130 on a 1.8 V supply. One converter serves 16 pixel columns at 640 kS/s, so
each column is sampled at 40 kS/s. The input spans 0.3 V to 1.5 V between the
references, and 1 LSB is 1.17 mV.

The selected column passes a 16:1 low-Vt transmission-gate mux and is sampled on
the bottom plates of a binary-weighted MIM capacitor DAC while the top plate is
held at vcm = 0.9 V. Each decision is made by a time-domain noise-averaging
comparator: two 8-stage voltage-controlled delay lines race a clock edge, every
stage starved by its own input transistor and loaded by 15 fF, and an SR-latch
arbiter reports which line finished first. The SystemVerilog SAR logic sequences
the conversion, forms the result from nominal weights and, in test mode, streams
every raw decision so that a production tester can solve the true capacitor
weights by least squares.

```
 col[15:0] --->+---------+ bus +---------------+ vs  +-------------------+ top +--------------+
  (pixels,     | colmux  +---->| sample_switch +---->| dac_switch x11    +---->|  comparator  |
  sink in the  | 16 TG   |     | input TG      |     | dac_redundant     |     | line P (top) |--> cmp, rdy
  pixel)       +----^----+     | top TG - vcm  +-----+ cdac_array        |     | line N (vcm) |
                    | sel      +------^--------+     +--------^----------+     | arbiter      |
                    |                 | trk, top_reset        | dac[10:0]     +------^-------+
               +----+-----------------+-----------------------+--------------------+--+
               | saflo_sar (SystemVerilog): sequencer, SAR register, code, raw stream  |<-- clk, rst_n,
               +-----------------------------------------------------------------------+    test_mode, col_hold, col_addr
```

## 1. Results

The table below gives every row of the specification with its latest figure
and the run that made it. The comparator and the capacitor array are
simulated from their extracted layouts (capacitance only) in every bench,
and the other blocks from their schematics with estimated wire loads.
"Extracted core" below means that netlist. Every staircase figure comes
from the transient setting shown converged in the design notes (reltol
1e-4, chgtol 1e-13, device bypass off, KLU; section 5.4).

| Row | Limit | Result | Status | From |
|---|---|---|---|---|
| convert_tt: staircase, best-fit error at tt | 1 LSB | 0.49 LSB | met | extracted core, staircase at tt |
| staircase: best-fit error at every corner | 1 LSB | 0.49, 0.40, 0.49 LSB (tt, ss_cold, ff_hot) | met | extracted core, staircase at each corner |
| staircase_mismatch: 5 fixed-seed samples at tt | 1 LSB | 0.33 to 0.59 LSB | met | extracted core, staircase at tt, 5 samples |
| offset at the 0.3 V end (stretch) | none | -0.39, +0.39, -1.85 mV (tt, ss_cold, ff_hot); -1.22 to +0.76 mV over 5 samples | printed | extracted core, staircase at each corner |
| power at tt, live column sink included, logic excluded | 100 uW | 65.7 uW | met | extracted core, staircase at tt |
| comparator_noise: estimate from .noise | 500 uV | 217, 184, 256 uV (tt, ss_cold, ff_hot) | met | extracted comparator, comparator_noise at each corner |
| arbiter_decision: 0.3 mV about each sample's own threshold | 40 ns | 21.8 to 22.3 ns over 30 samples | met | extracted comparator, arbiter at ss_cold, 30 samples |
| model_agreement: model against transistors on every staircase level | 0.5 LSB | 0.000, 0.000, 0.035 LSB (tt, ss_cold, ff_hot) | met | model, and extracted core, staircase at each corner |
| model_continuous (own row): model before quantisation against the transistors' residue code plus their comparator's threshold, worst level | 0.1 LSB | 0.019, 0.032, 0.012 LSB (tt, ss_cold, ff_hot) | met | model, and extracted core, staircase at each corner |
| calibrated_dnl_yield: DNL within 0.5 LSB after calibration, 200 samples at ss_cold | 95 % | 97.0 % | met | model with weights from the extracted array, calibration |
| weight_match: solved against injected weights, worst bit | 0.1 LSB | 0.0060 LSB over 200 samples, none refused | met | model with weights from the extracted array, calibration |
| raw_dnl_yield (stretch): DNL within 0.5 LSB before calibration | 90 % | 97.0 % | met | model with weights from the extracted array, calibration |
| logic_bench: bench around the model | 0 failures | 0 | met | RTL and model in Icarus, logic_bench |
| logic_reset: unknown outputs after reset | 0 | 0 | met | RTL in Icarus, logic_reset |
| setup_slack, hold_slack, route_violations | 0 ns, 0 ns, 0 | 1.888 ns, 0.182 ns, 0 | met | routed layout, flow |
| column_change (own row): tracking after a 1.5 V to 0.3 V column change at ss_cold | 0.25 LSB | 0.0013 LSB | met | schematic with extracted array, tracking at ss_cold |
| column_change_low_supply (own row): the same at ff, 85 C, 1.62 V | 0.1 LSB | 0.035 LSB | met | schematic with extracted array, tracking at ff_hot with vdd 1.62 V |
| line_delay (own row of the drawn comparator): clk to the later line end, 0.3 mV | 30 ns | 16.8, 21.2, 14.3 ns (tt, ss_cold, ff_hot) | met | extracted comparator, comparator_line in `signoff/comparator.toml` |
| bank_weight (own row of the drawn array): worst bank weight against nominal | 0.25 LSB | 0.100, 0.078, 0.132 LSB (tt, ss_cold, ff_hot) | met | extracted array, cdac_weights in `signoff/cdac_array.toml` |

Each figure comes from `signoff run` in the CI run of commit 8543cd3 in a
fresh clone on eight cores, which took 6.8 wall minutes and 46.5
CPU-minutes (user and system time of `.ci/run`); each staircase transient
took 4.8 to 4.9 minutes with sixteen runs sharing the cores (design notes,
section 7). The CI runs of 7f86724 and 3685256, which differ from it in
documents only, gave every figure the same a day later. The datasheet,
`doc/datasheet.rst`, gives every figure with its conditions and the plots.
The crossings of the specification's ranges were rerun on the drawn array
at the staircase's current setting (`review/results/crossings.rst`). The
staircase at the fast, hot, low-supply crossing (ff, 85 C, 1.62 V) reads
0.54 LSB with an offset of -3.06 mV, and the comparator's noise estimate
is highest there, 269 uV. The comparator's own figures at ss_cold, from
its extracted layout, are a line delay of 21.2 ns, a hold of `cmp` of at
least 15.0 ns after `cmp_clk` falls, and an offset of 1.25 mV sigma (3.8
mV at 3 sigma) over 30 samples. Its layout is drawn by
`layout/comparator.tcl` and shown in `doc/plots/comparator_layout.png`;
its decision time against input at the three corners is in
`doc/plots/comparator_decision.png`. The capacitor array is drawn by
`layout/cdac_array.tcl` and shown in `doc/plots/cdac_array_layout.png`.

Two review runs outside CI, on the model with the 200 calibration samples'
runs of the extracted array, are recorded in `review/results`. With the
512 LSB bank one unit short, raw DNL passes in no sample at ss_cold and
calibration brings 98.0 % within 0.5 LSB (`make review-calibration-repair`).
A coherent sine of 4096 conversions at -0.5 dBFS reads a median SNDR of
59.8 dB (ENOB 9.63) at ss_cold and 59.1 dB (9.52) at tt after calibration,
SFDR 81.7 and 80.6 dB, and a Walden figure of merit of 42.1 and
63.5 fJ per step on the core power of 21.4 and 29.8 uW, logic and pixel
excluded (`make review-dynamic`). The model's bus follows the column at
once, so the sine holds the static transfer and the noise, not tracking.
At tt the calibrated DNL yield is 89.5 %, where no row judges it (design
notes, section 6.20).

Rows that are not met or not built stand in `signoff/pending`, which CI prints.
The real-number model of the core, `model/saflo_core_model.sv`, takes its
capacitances, offset and decision time from block runs of the same bench at
the same corner, and the tester procedure that solves the weights is the
Python module `saflo.tester` (`doc/tester_procedure.rst`).

## 2. Pins

The converter has the following pins. Supplies are 1.8 V +/- 10 %.

| Pin | Direction | Description |
|---|---|---|
| col[15:0] | analog in | Pixel column lines, 0.3 V to 1.5 V, each biased by its pixel's 10 uA sink |
| vrefp, vrefn | analog in | 1.5 V and 0.3 V references |
| vcm | analog in | 0.9 V top-plate and comparator reference |
| vdda, vssa | supply | Analog supply and ground |
| vddd, vssd | supply | Logic supply and ground |
| clk | in | 10.24 MHz conversion clock |
| rst_n | in | Asynchronous reset, active low, released synchronously |
| test_mode | in | 1 streams the raw decisions and forces calibration conversions |
| col_hold, col_addr[3:0] | in | 1 converts col_addr every time, 0 scans columns 0 to 15 |
| code[10:0] | out | Sum of nominal weights, 0 to 1055; 0.3 V is code 16 and 1.5 V is code 1040 |
| code_col[3:0], code_valid | out | Column of the result, and a one-cycle strobe |
| raw_bit, raw_frame | out | Test mode: one decision per cycle, raw_frame high with the first |

The analog core `saflo_core` and the logic meet at `sel[15:0]`, `trk`, `top_reset`,
`dac[10:0]`, `cmp_clk`, `cmp` and `rdy`. `top_reset` closes the top-plate switch
during the first half cycle of a conversion, while every bottom plate sits on
vrefn, so the array is cleared before it tracks the next column.

## 3. Conversion timing

A conversion is 16 cycles of 97.66 ns, as in the following table.

| Cycle | Rising edge | Falling edge |
|---|---|---|
| c0 | decision 11 latched, `dac` cleared, new column selected, `top_reset` rises | `trk` rises |
| c1 | `code`, `code_col`, `code_valid` updated, `top_reset` falls | track |
| c2 to c4 | track | track |
| c5 | `trk` falls (sampling instant), bit 10 tested | `cmp_clk` rises: decision 1 |
| c6 to c15 | decision latched, `cmp_clk` falls, next bit tested | `cmp_clk` rises: decisions 2 to 11 |

## 4. References, stability and start-up

The IP holds no feedback amplifier and no self-biased block. The delay lines,
the arbiter, the switches and the DAC drivers are all switched CMOS, and vrefp,
vrefn and vcm come from the chip around the converter, so no stability or
start-up row applies to the IP. The references and vcm must supply the charge
in the following table, from the staircase at each corner (eight conversions,
one per level).

| Pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| vrefp, charge delivered per conversion | 2.63 pC | 2.98 pC | 2.33 pC |
| vrefn, charge taken back per conversion | 3.97 pC | 4.57 pC | 3.48 pC |
| vcm, charge per conversion | below 0.01 pC at every corner | | |

About half of that charge goes into the bottom-plate wiring of the drawn
array (design notes, section 2.13). With vrefp, vrefn and vcm each fed
through 10 kOhm and no decoupling on the pins, the staircase stays within its
row at tt (0.57 LSB on the drawn array at reltol 3e-4,
`review/staircase_convergence.toml`, bench `stair_source_10k`, recorded in
`review/results/staircase_sources.txt`) but fails it at ss_cold, where the
pins do not settle within the half cycle and the error follows the charge
each code draws. The sign-off transients feed each pin through 100 Ohm and
every row is met, so each pin must see at most 100 Ohm when it is not
decoupled.

## 5. Repository

| Path | Content |
|---|---|
| `xschem/` | Leaf cells: colmux, sample_switch, dac_timing, dac_switch, dac_redundant, cdac_array, and the comparator with its vcdl_stage and arbiter |
| `layout/` | Magic scripts that draw the comparator and the capacitor array |
| `model/` | Real-number model of saflo_core and the converter testbench that runs it under saflo_sar |
| `flow/` | OpenROAD flow of the SAR logic: design config, SDC, the flow script and its timing script |
| `spice/` | saflo_core, hand-written SPICE above the cells |
| `rtl/` | saflo_sar and its d_cosim wrapper |
| `benches/` | Sign-off benches: staircase, calibration, tracking, comparator_noise, arbiter, comparator_line, cdac_weights, logic_bench, logic_reset, the block runs of the model, and the bench pixel |
| `review/` | Design-review runs outside CI, convergence and crossing runs, with their recorded results |
| `saflo/` | Measurements in Python (best-fit error, top-plate residue, power, noise integration, convergence comparison, block-run readers, model runs and agreement, flow reports) and the tester procedure |
| `tests/` | pytest tests of the measurements, logic testbenches, test inputs, planted faults |
| `signoff/` | Sign-off configurations (converter, comparator and capacitor array), the copy of the locked limits, the pending list |
| `doc/` | Datasheet, design review table, design notes, tester procedure, plots with the scripts that draw them |

## 6. Building and testing

`make staircase` runs the main job, the staircase on the whole converter at
the typical corner, in 3.5 wall minutes and 4.4 CPU-minutes on an eight-core
design machine (6.1 and 7.3 at commit c5c6395, run beside it). `make test`
runs the tests and the sign-off.

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice 45 with XSPICE and
d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with `read_slang`,
Verilator, OpenROAD with OpenSTA and the OpenROAD flow scripts under
`FLOW_HOME`, Python 3 with numpy and pytest (matplotlib for the plots), and
`signoff`, the sign-off command installed on the design machines. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, compiles the logic, draws the comparator and the capacitor array, and builds the model in Verilator and Icarus |
| `make staircase` | The staircase at the typical corner, while working |
| `make test` | pytest, the logic testbench, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make plots` | The datasheet's plots from the last sign-off run in `build/signoff` |
| `make review` | Design-review runs, recorded in `review/results/` |
| `make review-crossings` | Each block's shortest bench at the crossings of the specification's ranges |
| `make review-convergence` | Convergence table of the tracking bench |
| `make review-staircase-convergence` | Convergence table of the staircase (several CPU-hours) |
| `make review-staircase-array-convergence` | The staircase's setting against its reference on the drawn array, at three corners |
| `make review-staircase-setting` | The staircase as CI runs it, judged against the recorded reltol 1e-5 runs at three corners |
| `make review-calibration-repair` | The 200 calibration samples at ss_cold on the design and on a copy whose 512 LSB bank is one unit short |
| `make review-core-offset-convergence` | The staircase's core-level trip run at three corners against reltol ten times tighter |
| `make review-antenna` | Magic's antenna check on the comparator and the array, after a planted violation |
| `make review-dynamic` | A coherent sine on the model over the 200 calibration samples at ss_cold and tt, SNDR, ENOB, SFDR and the Walden figure of merit |
| `make logic-check` | Self-checking logic testbench, reset test and synthesis check |
| `make cosim-smoke` | The logic inside ngspice with a behavioural comparator |

CI runs `.ci/run`, which installs what it needs, builds with `make` and runs
the test command, `make test`. On the eight-core design machine, two
runs of commit c88dacb took 9.8 to 11.9 wall minutes and 67 to 80
CPU-minutes, 102 % of the commit before it in runs alternating with it,
and on two of its cores, alone on the machine, commit 2664786 (documents
after c88dacb) ran in 36.0 wall minutes and 63.8 CPU-minutes. A day
later the same machine ran slower for old and new code alike: two runs
of commit 7f86724 took 18.1 and 21.8 wall minutes and 126.6 and 152.4
CPU-minutes, 109 % of the previous landed commit's median, and on two
cores 79.1 wall minutes and 140.1 CPU-minutes (design notes, sections
7.3 to 7.5). A two-core machine twice slower than that day would need
about 160 minutes, over CI's 120; `signoff/pending` lists it.
