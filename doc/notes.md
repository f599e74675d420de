# Design notes

Failures met while bringing up the transistor-level chain and drawing its core, with their cause and fix.
Figures are from `signoff sim signoff/kakrel.toml BENCH --corner CORNER` on the schematic netlists, unless a
section names another run.

## Transimpedance at ff_hot was 14.8 kOhm

The first post-amplifier ran its pairs at gm/Id near 13.7 with gm Rs/2 near 1.2 (12 um and 18 um pairs).
Each stage gave only 2.4 at tt and 2.0 at ff_hot, because the body effect of the moving source node adds gmb to the
degeneration term, and at 105 C with fast devices gm/Id drops further. The chain reached 23.8 kOhm at tt and 14.8 kOhm
at ff_hot against the 20 kOhm limit.

We widened the pairs to 20 um and 30 um (gm/Id near 15) and cut the source resistors to 1 kOhm and 667 Ohm.
Current and load drops are unchanged, so headroom at ss_cold with 20 uA of light still holds every tail above 0.24 V.
The chain is now about 41 kOhm at tt and 27 kOhm at ff_hot, and the ss_hot bandwidth fell from 244 MHz to about 200 MHz.

## Bias flicker noise reached the output

The first noise run at ss_hot gave 73 nA, with the bench-current diode and its mirror (xmb0, xmb1, W/L 4/0.5)
contributing 34 nA and 32 nA, mostly flicker. Their noise moves vbp, vsink and vcg, which feed both arms.
The two arms would cancel it, but the replica output reaches postamp1 through its 2 MHz low-pass, so the
cancellation stops above 2 MHz.

We put RC filters between the references and the mirror gates (vbp, vsink, vcg) and gave the NMOS reference
and the post-amplifier tails four times the gate area at the same W/L (L = 1 um). Noise at ss_hot is now about 59 nA.

## Bias settled too slowly after power-up

With a 50 kOhm vbp filter, the transient offset bench read 665 mV before trim and -300 mV after trim at tt,
although the operating-point search gave a few millivolts. The DAC units and the PMOS mirrors put about
4.7 pF of gate on vbp, so the filter time constant was about 330 ns instead of the 90 ns intended, and vcg and the
replica low-pass were still moving when the search ran.

The vbp filter is now 10 kOhm with no capacitor of its own, vcg's 5 kOhm, and vsink's 20 kOhm. Everything settles
within about 1.1 us of the supply ramp, so rst_n must stay low for at least 1 us after vdd and ibias are up.
The testbenches release it at 1.2 us.

## Zero-ohm alias in the bias cell

A 0 Ohm resistor joined the ibias and vbn ports of the bias cell. ngspice replaced it by 1e-12 Ohm and the
operating point failed with a singular matrix at vbn. The tail bias is now taken from the ibias net directly.

## Comparator held its last decision

With the NAND SR latch driven straight from the StrongARM output nodes, the latch loaded sb and rb differently
according to the bit it held. The comparator bench found about 19 mV of hysteresis, so with +-1 mV alternating at
its input it gave the same answer every cycle. Each output node now drives an identical minimum inverter, and the
inverters drive the latch. The hysteresis is now below the 10 uV step of the threshold search.

## Comparator offset above budget

With a 4/0.15 um tail the 16-sample offset sigma at tt was 4.05 mV against the 2.5 mV budget, because the latch
pair's mismatch was divided by little pair gain. A weak 0.5/1 um tail makes the input pair integrate longer before
the latch fires, and with 16/0.7 um input devices the sigma is 1.75 mV (comparator_offset row). The decision
still resolves within 4.7 ns at ss_hot.

## Input sinks out of saturation when hot

The ac testbench now prints the least |vds| - vdsat over the receiver, trim DAC and post-amplifier devices. On the
first chain the signal sink xmsks had -7 mV dark and -20 mV with 20 uA of light at ff_hot, and -19 and -31 mV at ss
devices, 1.89 V, 105 C with passives low (`signoff sim crossings/crossings.toml ac --corner ss_hot_hv_rlow`). pd sat
at 0.35 V and the degeneration took 0.2 V, which left 0.15 V across a sink whose Vdsat is 0.17 V when hot.

We raised pd to about 0.43 V (the replica stack's resistor from 17.5 to 21.6 kOhm) and doubled both sinks to
W/L = 32/0.5, with their bias reference scaled to match. The least margin is now 72 mV at ff_hot and 67 mV at the
worst crossing, and the saturation_margin row holds it to 50 mV at every corner.

## Trim DAC units squeezed by their switches

The higher pd cost the DAC units as much headroom as it gave the sinks. At sf, 1.71 V, -40 C the pedestal unit
kept only 45 mV above Vdsat. The minimum PMOS switches run near |Vth| of 1 V when cold with narrow fingers, so with
their gate at ground they work as cascodes and drop about 1 V. Bit 5's switches and the pedestal switch are now
4x wider (1.68/0.15 um), which returns about 0.15 V to those units. Their gates add a few fF to s5, s5b and the
pedestal, well inside what the bit 5 driver was sized for.

## Drawn resistor halves read 6 to 9% high

The loads and degeneration resistors are drawn as two series halves each, so that they can be interleaved. Magic
extracts each half as a kit resistor with its own contact heads, about 0.28 kOhm each, and the first drawings of
both cells read high against the single bodies of the schematics. postamp1's loads came to 4.43 kOhm against
4.11 kOhm, rx_pair's loads 6% high and its degeneration 9% high. LVS still matched, because series pieces are
merged before lengths are compared. In the extracted core the stage gains rose about 5%, and postamp1's output
common mode fell by 34 mV (`signoff run signoff/postamp1.toml` and `signoff run signoff/rx_pair.toml` on the
first drawings).

The schematics now list the halves, with lengths that include the heads (8.54 um for rx_pair's loads, 4.22 um for
its degeneration, 4.87 um for postamp1's loads), and the layouts draw exactly those lengths. The low-pass resistor
stays a single snake of five legs, drawn 0.91 um longer per bend because Magic extracts a bend that much short.
That allowance does not carry over to other snakes. In the bias cell the two-leg snakes at 0.35 um extracted about
4 um short in all, and those at 1.41 um slightly long, with the length jumping by 0.2 um for a 5 nm change of leg.
Every snake of the bias cell now has its legs set from `signoff extract`, and all extract within 0.2%.

## Magic script scale and via enclosures

While drawing postamp1, a restored box read internal units (0.005 um) as lambda, so every device landed 0.265 um
off. Positions are now given in um and the scale is read from a 1 um box. Bare 0.26 um vias on 0.23 um stripes gave
via.5a and via2.5 errors, and the generator's gate pads at l = 0.15 fail the metal1 minimum area. Every via now gets
its own landing pads, and the gate pads are joined by a metal1 bar.

## Bandwidth stretch lost to the extracted postamp1

With postamp1 drawn at the first plan's sizes (120 uA a side into 4.2 kOhm) and rx_pair extracted, the ss_hot
bandwidth was 191.3 MHz against the 200 MHz stretch (`signoff run signoff/kakrel.toml`, before commit 55d72b6).
postamp1's output pole was the lowest at 344 MHz, loaded by postamp2's pair. A first attempt put postamp2 at 1.5
times the current with the same gm/Id and 0.5 V load drop (45 um pair, 270 uA a side, 1.87 kOhm), which gave 214 MHz
on the schematic but only 191 MHz with postamp1 extracted, because its wider pair loads postamp1 more. The second
attempt did the same for postamp1 (30 um pair, 180 uA a side, 2.8 kOhm) and redrew it, and the extracted core now
reaches 214 MHz at ss_hot. Supply power went from 1.67 to 2.21 mW at tt, and the comparator's input pair was left
as it was, so its offset row keeps its margin.

## Trim range after raising pd

The systematic offset before trim is pd (1/Rdum - 1/10 kOhm), where the on-chip dummy shunt moves by about 17%
with the poly corner and temperature against the fixed bench resistor. Raising pd to 0.43 V therefore widened it,
and the 16 mismatch samples at ff_cold ended as close as 4 codes to code 0 with the first drawing of the core. A
scratch run with pd at 0.35 V and 0.15 V of degeneration gave 6 codes at the same corner, but only 48.7 mV of
saturation margin at ss devices, 1.89 V, 105 C with passives low (`signoff sim signoff/kakrel.toml offset --corner
ff_cold` and the ac testbench at that crossing, in a copy). A lower pd buys little range, because the mismatch
spread alone is about 14 codes, so pd stays at 0.43 V. The final drawing ends at least 6 codes from either end over
the mismatch runs at tt, ss_hot, ss_cold and ff_cold, and at least 11 codes at every crossing with nominal devices
(doc/crossings.md). The trim_code_in_range row keeps watch.

## Setup miss on the late comparator decision

The first run of sar_cal through the stock flow missed setup by 0.124 ns at the slow corner (ss, 1.60 V, 100 C,
with the 5% derate; `signoff sim signoff/kakrel.toml flow` on the uncommitted tree). cmp arrives 18 ns after the
launching edge, because the comparator evaluates from the falling edge and may take the 8 ns that its resolution
row allows. Synthesis did not know that cmp is late and buried it under a majority gate and two more gates on the
way to trim[4]. Removing the port buffers gave exactly 0 ns, which is no margin. The RTL now works out the next
code for both values of the third decision and lets cmp pick between them in sar_cal_select, a mux kept as its own
hierarchy. Setup is +0.50 ns and hold +0.11 ns in the same flow, and the logic testbench gives the same results
as before.

## KLayout m3.2 on side-edge pins

With the new RTL the routed block had two m3.2 errors in the platform's KLayout deck while the router's own check
was clean. Both were 25 nm notches where a met3 wire joined a met3 pin on the right edge (trim[4]). The pins now go
on the top and bottom edges only (met2), and the same run gives no violation.

## Comparator current from an operating point

The first supply testbench read 29.3 uA in the idle comparator at tt from an operating point (`signoff sim
signoff/kakrel.toml supply --corner tt` on the tree before commit 593c4db). The operating
point had left the NAND latch midway (q and qb both at 0.84 V), with both halves conducting. The currents now come
from a 40 ns transient that starts with the latch set (.ic), which reads about 1 nA, and the ripple is still taken
by .ac.

## Model poles placed at the -3 dB points

The first model put each stage's pole at the -3 dB point of its node ratio, as the ac testbench prints them. Its
bandwidth came out 10 to 13% above the chain's (279.2 against 250.2 MHz at tt, stage_3db_bw_mhz of the model
testbench in `make model-yield` on commit 51ce63f), which would fail the model
bandwidth row, because each ratio falls faster inside the chain's band than one pole at its own -3 dB point. Each
pole is now a least-squares fit of its ratio from 1 to 400 MHz, and the model is 0.3 to 4% fast at the five
corners.

## Calibration yield with independent DAC bits

The first yield record drew every DAC bit with its own full spread of about 3% and gave 98.6% at tt (a run of `make model-yield` on the tree before commit 593c4db). Most of that
spread is common to every bit, because the units share one bias, so it is a gain error of the DAC rather than a
step error, and drawing it bit by bit made up steps of several units at the major carry. The common part and the
unit mismatch are now drawn apart, from the same 16 mismatch samples, and tt gives 100% over 10,000 draws.

## Half the replica shunt from a sink barely moved the trim code

The plan cut the systematic offset at its source by carrying about half of the replica's shunt current in an NMOS
sink mirrored from the bench current, so that the dummy resistor's spread would move half as much current. With a
20 uA sink and the dummy at twice its value the ac testbench's final code moved only from 50 to 49 at ss_hot and
from 13 to 17 at ff_cold, on the schematic (`signoff sim signoff/kakrel.toml ac --schematic`, in a copy). pd is
set by the bench current in the replica stack's poly resistor, so it follows the poly too: 0.475 V at ss_hot and
0.373 V at ff_cold against 0.420 V at tt. The bench's fixed 10 kOhm then draws a current that follows the poly,
while a dummy resistor at the replica input draws a nearly fixed one, and neither a sink nor a resistor on that
side can follow pd.

The whole shunt current now comes from a sink in the bias cell, built like the degenerated quarter-sink reference
at 2.5 times its width with its resistor trimmed so that ss_hot and ff_cold sit equally far from the ends. The
dummy resistor is gone. What remains is pd's own spread, about 13% of 42 uA. With the first drawing the
extracted chain ended at codes 43 at ss_hot and 18 at ff_cold, and the model's coverage of the trim range came to
4.47 sigma below at ff_cold against 4.5. The shunt resistor is now 0.7% longer (18.99 um), which moves the codes to
44 and 19 and the coverage to at least 4.61 sigma either way (Calibration yield of the model, on commit bc564f1). A lower pd would shrink it further, but the input sinks need the 0.43 V
(see Input sinks out of saturation when hot).

## Supply ripple at 100 MHz after the capacitor moved to vdd

With the replica low-pass capacitor on vdd the supply testbench still read 9.0 mV at 100 MHz at tt and 10.9 mV at
ss_cold for 10 mV on vdd, with rx_pair extracted (`signoff sim signoff/kakrel.toml supply`). vfs lags the supply by
the pole of its load and node capacitance (0.10 rad at 100 MHz), while vfr_lp followed vdd through the capacitor
with no lag, and the difference is mostly that phase. The capacitor now returns to vdd through 0.5 kOhm and a
188 fF MIM to vss (xrr and xcr), whose time constant is close to the vfs pole. The 100 MHz ripple fell to 0.6 to
2.0 mV at the five corners, and the resistor added about 0.5 nA of noise at ss_hot. A small resistor and a large
capacitor were chosen because the resistor's own noise passes to vfr_lp above the low-pass corner.

## Overload tail comes from postamp1's input, not the bias

After 127 bits of 0 to 50 uA the dark output carries a tail of +10 mV that halves in about 50 ns
(benches/burst.sp). Holding vcg, vsink, vbp or ibias by a 100 nF bench capacitor in turn left the tail unchanged,
and vfr itself sits within 0.06 mV of its settled value one bit after the burst while vfr_lp is 0.87 mV high. The
charge enters at vfr_lp, through the input capacitance of postamp1's device on that side, while the pair is driven
hard and its common source swings. Doubling the low-pass capacitor at the same time constant halved the tail
(9.2 to 5.1 mV on the schematic), so the tail scales with the capacitor, but that costs about 900 um2 of MIM. The
tail is left as it is and stated in the datasheet.

## Noise stretch out of reach with this input stage

The noise testbench at ss_hot ranks the load and sink halves first (14.6 to 14.8 nA each), then the bench shunt
(14.3 nA), and the bias cell adds 25.4 nA over all its devices, of 56.8 nA in all (every cell extracted). Without
any bias noise 50.8 nA would remain. One attempt filtered vbp, vsink and vcg four times lower (their resistors four
times longer), which gave 54.2 nA on the schematic against 57.3 nA before, with the bias cell at 18.9 nA
(`signoff sim signoff/kakrel.toml noise --corner ss_hot --schematic`, in a copy). It was not kept, because the
filters would then settle in about 1 us and break the power-up time that the port table promises. The 50 nA
stretch would need a larger load and sink degeneration, which the headroom at ss_cold does not allow.

## Offset testbench started from the operating point

The offset testbench used to ramp the supply and release reset at 1.2 us, at a 0.1 ns step. It now starts from the
operating point with reset low, releases it at 0.3 us and runs at a 1 ns step, which cut its CPU time from 30 s to
8.4 s a run. Over the 16 mismatch samples at tt the final codes were the same and the trimmed offsets agreed to
2 uV, while the offset before trim differed by up to 1.5 mV. With the operating-point start that figure no longer
depends on the release time (0.337 to 0.345 mV for a release at 0.3, 0.6 and 1.2 us), so the ramped run had not
quite settled 1.88 us after power-up.

## Layout work on the remaining cells

- trim_dac: neighbouring units' guard rings overlapped the l = 12 half units off the contact pitch (118 licon.2
  errors) and full rail contacts collided (144 mcon.2). The half units lost their own rings and the rails are
  joined through the ring sides. Without a p-tap ring the substrate extracted as a floating node of 310 fF.
- comparator: a systematic offset of -0.40 to -0.54 mV came from 0.05 fF more clock coupling on one of the two
  cross-coupling tracks. The tracks now swap levels at the axis and the clock climbs the axis below the latch, and
  the offset is 0.01 to 0.07 mV. The extracted offset sigma over 16 samples is 1.99 mV against 1.74 mV for the
  schematic, because Magic extracts every finger as its own device and the kit's mismatch model gives narrow
  devices more spread (the schematic split into fingers gives 2.34 mV on the same samples). The wiring on dp, dn,
  sb and rb (about 8 fF each against 2 to 3 fF estimated) moved the decision time at tt from 3.0 to 4.0 ns.
- cal_if: extraction adds about 50% to the driver delay, mostly about 4 fF of wire on each minimum-size inner net.
- bias: the kit's MIM generator stops at 30 um, so the 5 pF capacitor is drawn as four 25 um units.
- In the kit's pfet model the corner shift of the threshold depends on the whole instance width, so a merged
  schematic device (w=16 nf=32) differs from 32 drawn single fingers by 1.8% of current at ss_hot and ff_hot. The
  drawn trim DAC is judged on its extracted units.

## CPU time with every cell drawn

With the cheaper decks and every cell drawn, the spec check first took 4,439 s of CPU, more than before any deck
was touched (`/usr/bin/time signoff run signoff/kakrel.toml` on the tree of commit e57b224). Magic extracts every
finger and every array unit as a device of its own, so the chain grew from about 240 to 670 MOSFETs, and the offset
testbench went from 8.4 to 34 s a run. The trim DAC's 142 units and the bias cell's 200 were most of it. The
receiver's testbenches now simulate the extracted netlists with parallel fingers merged back into one device each
and tied-off dummies dropped (layout/merge_fingers.py, after `signoff extract` has matched each cell to its
schematic), with every extracted capacitor kept. An offset run takes 12.4 s again, with the same code and the
trimmed offset within 1 uV. A merged device draws one mismatch sample, as its schematic does, whereas the per-finger
netlist drew one for each finger. For the comparator that difference is 1.74 mV of offset sigma merged against
1.99 mV per finger, because the kit's mismatch model gives narrow devices more spread. The cells' own
configurations still simulate Magic's per-finger netlists.

## Saturation row counted the trim DAC's switches

Once the trim DAC was extracted, its devices lost their schematic names, and the saturation row at first took every
conducting device of the DAC, switches included. The crossings then gave -19 mV at fs devices, 1.71 V, 105 C with
passives high, and 25.5 mV at ff devices with passives high, both in bit 0's switch, which sits in triode there while
its unit keeps more than 0.4 V of margin (`make crossings` on the tree of commit 2c27e9e). A switch in triode still
passes its unit's current, and the row was meant for the units. The ac testbench now prints each device's length,
and the row takes the DAC's devices longer than 1 um, which are the units. The least margin at the crossings is then
58.9 mV (doc/crossings.md).

## Limiting amplifier's input loaded the receiver with 164 fF

The first stage of the limiting amplifier needs about 10 um2 of gate per device for its offset, and its first cut
(W = 40 um, L = 0.25 um, no cascode) put 164 fF on each receiver output through the coupling, mostly the Miller
multiple of its gate-drain capacitance. With cascodes on every stage (gate on vdd_la) it fell to 115 to 120 fF, and
what remained was the coupling itself: the 3 pF MIM's metal3 plate faces the receiver and carries about 25 fF to the
substrate, and the long bias resistor Rb added its own lumped capacitance. Cac is now about 1 pF, which costs 6% of
the signal, and Rb (1.39 MOhm) is split into 14 legs so that the far legs hide behind their resistance. The la_ac
testbench reads 90.7 to 97.3 fF at 10 MHz (the worst at ss_cold); at 100 MHz it is 83 to 87 fF. The margin against
100 fF is thin, so drawn wiring on outp, outn, lap and lan must stay within about 2 fF.

## Amplifier offset above the planned 1.4 mV

With this kit's threshold mismatch (about 3.4 mV um for nfet_01v8, 1.12 times that at L = 0.5 um), 10.5 um2 per
device gives 1.56 mV for the first pair alone, and the loads and later stages bring the input-referred sigma to
1.78 mV over the 16 fixed-seed samples at tt (1.85 mV over 96 samples). More gate area would push the receiver's
load past 100 fF, so the first pair stays at W = 21 um, L = 0.5 um, with loads of twice the usual width to halve
their mismatch. The row's limit is 2 mV.

## Offset testbench restarted gmin stepping at every point

The kit's models run ngspice in HSPICE compatibility mode, where every point of a .dc sweep starts over with gmin
stepping. A 401-point sweep took 23 s a run. The la_offset testbench now searches the threshold with a few
operating points, stepping until the output changes sign and then narrowing the bracket by regula falsi, which
takes about 0.8 s a run. A secant search without a kept bracket oscillated at ss_cold, where the gain is about 240
and the linear range only +-1 mV.

## Gain and bandwidth of the limiting stages

Three minimum-size stages gave 29.8 dB at ff_hot, under the 30 dB limit. The larger cascoded first stage lifts it to
35.3 dB. Stage 2 then drives stage 3 and the loss-of-signal detector's high-pass, and the amplifier's ss_hot
bandwidth was 357 MHz, so stages 2 and 3 run at 210 uA into 3.8 kOhm (396 MHz at ss_hot in the la_ac testbench).

## Slice DAC step

With 7 uA units the slice step was 5.5 to 6 mV at the amplifier input once the first stage had its final size. The
units became 5 uA (one bias mirror unit), about 4 mV a step at tt (3.4 mV at ss_cold and 4.6 mV at ff_hot), and
later 3.75 uA (note Slice codes +-7 compressed stage 2).

## Slice codes +-7 compressed stage 2

With 4 mV slice steps, code +-7 put about 137 mV of DC on the first stage's outputs, and stage 2 ran within 0.16 V
of its limit. Its gain then fell for small signals more than for large ones, so both loss-of-signal levels rose by
1.4 to 2 times and the hysteresis shrank: ss_cold sample 10 at slice +7 gave 1.98 dB against 2 dB, and the assert
level reached 1.17 uA against 1.2 uA (`signoff sim signoff/kakrel.toml los_levels --corner ss_cold --samples 16`
with the 5 uA units, on the uncommitted tree that became commit 645ec5f). The replicas carry no slice DC, so the
reference cannot follow it. The slice units are now 3.75 uA, about 3 mV a step (2.9 mV at tt, 2.4 mV at ss_cold,
3.5 mV at ff_hot), and the reference string is 5% longer, so that the lowest assert level over the ss_cold and
ff_hot samples moved from 0.417 to 0.433 uA and the highest from 0.99 to 1.02 uA. On commit 645ec5f the ss_cold
samples give at least 2.35 dB of hysteresis and at most 0.92 uA for the assert.

## Loss-of-signal levels by operating points were too slow

Under the kit's HSPICE compatibility mode an operating point of the first amplifier cut fell back to gmin stepping,
about 0.1 s each, so a bisection on operating points for two levels at three slice codes did not fit the 1.5 s a run
that 37 runs in CI allow. The los_levels testbench is one quasi-static transient instead. Bench sources drive lap and
lan, then the rectifier's inputs, through slow ramps, and the comparator with its hysteresis decides on the filter
node as it moves past the held reference level. A ramp that slows near the threshold keeps the comparator's own lag
to about 1 mV. A live transient at tt with square-wave light through the real high-pass, filter and comparator
asserted at 11.33 mV at the amplifier's input, where los_levels gives 11.68 mV.

The receiver in that testbench first cost 4.2 s a run with a trim search and an integrating servo. It now balances
the receiver's output by bench feedback in the operating point only, holds that photocurrent, and measures the
transimpedance by steps of 1 uA, within 0.3% of the small-signal value. The forced lap and lan first pushed current
through the coupling capacitors into the receiver and spoiled those steps, so the coupling sees the receiver through
bench buffers.

## Detector comparator

The rectified levels of 0.55 to 0.8 V left the PMOS comparator's tail in triode at ss_cold, so both levels are
halved by resistive dividers before the filters. Steps on the filter node kicked the fast reference through the
pair's gates, so the testbench blends between levels over 80 ns and the reference filter grew from 0.2 to 0.5 pF.
A comparator with 3 mV of offset sigma gave up to 9.5 dB of hysteresis at ff_hot, so the pair is now 20/2 um
(about 1.5 mV sigma) with a 20 uA tail for speed. Against the first amplifier cut (L = 0.15 um), the replicas at
eight times the length had 1.66 times the gain and tracked poorly over the corners; after the cascoded stages the
replicas copy their W/L at an eighth of the current, and the replica's gain is 0.94 to 0.98 of the real one.

## Full-scale light deasserts los slowly at ss_cold

The first chip testbench judged los from bit 30 of the full-scale data and failed at ss_cold, where los fell 350 ns
after the pattern started (`signoff run signoff/kakrel.toml` on commit 79bcc86). The rectifier follows stage 2,
which limits, so full-scale light raises the filtered level only about 1.3 times as far as the threshold, and the
0.3 us filter needs about a time constant to get there. The deassert time has its own row (0.6 us at most over the
corners, limit 5 us), so the chip testbench now judges los over the last 64 bits of its data.

## Amplifier offset at the load limit

The offset row (sigma of 16 fixed-seed samples at tt, at most 2 mV) is missed at 2.20 mV in `signoff run
signoff/kakrel.toml` on commit 79bcc86, and a change of netlist order alone moves that figure, because the samples
redraw: the same design read 1.78 mV before the slice DAC was rewritten, 2.03 mV over 48 samples and 1.85 mV over 96.
A pair of diode-connected 21/0.5 um devices at 100 uA gives 1.53 mV of sigma alone over 64 samples, with little
difference between L = 0.25 and 2 um at the same area, and the rest of the amplifier adds about 0.72 mV, most of it
stage 2 (0.63 mV with the first pair made ideal). Three attempts, each over the same 48 samples at tt with
`signoff sim ... la_offset --samples 48`:

1. Loads of the first stage at four times the area (w = 5.73 um): 2.01 mV against 2.03 mV.
2. First pair at W = 32 um: 1.66 mV, but the load on each receiver output rose to 113 to 119 fF over the corners.
3. Stage 2's pair at twice the area (20/0.35 um) with the wide loads: 1.93 mV (2.10 mV over the 16 CI samples), and
   the amplifier's bandwidth fell to 266 MHz at ss_hot.

The first pair's area is bounded by the receiver's 100 fF load. What could still work is a degenerated first stage,
whose source follows its gate and so hides part of a larger gate capacitance, at the cost of gain that ff_hot does
not have to spare (35.3 dB against 30 dB). The row stands in signoff/pending with its best figure.
