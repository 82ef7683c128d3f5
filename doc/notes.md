# Design notes

Running notes on design failures met while building the circuit, with the cause and
the fix of each, and the attempts at limits that are still missed. Every figure here comes from the
schematic netlists. Figures of the final design are from the sign-off run that the README's results
table names; figures of earlier attempts are from `signoff sim BENCH --corner tt` runs of the
design as it stood, at tt 27 C unless a corner is named.

## Trip current reference

The latch's trip current I_T is the difference between Q2 (four units) and Q1 (one unit). Each unit
is four nfet_01v8 W = 0.42 um, L = 8 um in series, with the gates on a bias VB. VB is made by an
nfet_01v8 leaker at VGS = 0 feeding a diode-connected pfet_01v8, so it sits at about the pMOS
threshold less the nMOS threshold. Both thresholds move the same way across ss and ff, so VB stays
within about 30 mV over the corners, and I_T follows the nMOS string devices in process.

Failures on the way:

- A pfet_01v8_lvt leaker into an nfet_01v8 diode gave a VB that moved 0.15 V between ss 0 C and
  ff 70 C, because the lvt and standard thresholds do not track. Dropped.
- An nfet_01v8 leaker into an nfet_01v8 diode gives a PTAT VB, so I_T takes the off-current slope
  of about 7 %/K and the idle current grows about 30 times to ff 70 C. Dropped.
- With a W = 20 um leaker the reference ran at tens of femtoamps. VB did not settle within the VIN
  ramp at 0 C (0.24 V after 1 s against 0.32 V settled), so I_T read 4.6 pA at 0 C. The DC
  operating points at these currents were also unreliable and disagreed between decks. Fixed by a
  W = 80 um leaker and a W = 32 um diode (about 0.6 pA at tt 27 C), and by reading every figure
  from a transient.
- A pfet_01v8 of W = 0.42 um, L = 20 um has no usable model bin at ss (BSIM4 stops on a negative
  Pclm). Narrow pMOS devices stay at L = 8 um or shorter.

## Trip current slope, attempts

The target is a trip current rising 3.5 to 4.5 %/K, so that the fire level stays flat.

| attempt | I_T 0 / 27 / 70 C (pA) | slope 0-27 / 27-70 C (%/K) |
|---|---|---|
| W = 20 um leaker, W = 0.42 um diode, L = 8 um | 26 / 90 / 99 (from a 1 s transient at fixed VIN) | 4.6 / 0.2 |
| W = 20 um leaker, W = 8 um diode | 4.6 / 55 / 71 (latch bench, VB not settled at 0 C) | not usable |
| W = 80 um leaker, W = 32 um diode, first latch loads | 23.4 / 44.4 / 79.4 (latch bench) | 2.4 / 1.4 |
| the same reference, final latch loads | 32.0 / 60.3 / 106.4 (latch bench, sign-off run) | 2.34 / 1.32 |

VB falls by about 1.2 mV/K above 27 C in every variant tried, which takes about 3 %/K off the slope
of a device at fixed gate voltage. The slope is below target, so the fire level falls with
temperature. The figures at the corners are in the results table.

## Comparator

The comparator compares two pMOS copies of the latch loads (MPA on OUT1, MPB on OUT2) in an nMOS
mirror. X rises once the OUT1 copy carries four times the OUT2 copy, and FIRED drops two of the four
mirror units, so X falls again only below twice. An inverter chain makes FIRED, FIREDB, DRV and
FIRE, and a NOR makes BOOST from FIRED and a one-shot whose capacitor is discharged by a third copy
of the OUT1 load (MPT).

Failures on the way:

- A first comparator with a single 1:1 mirror let X linger at the first inverter's threshold while
  the latch moved at picoamps. FIRED rose, BOOST switched the latch's boost legs in before the mirror
  boost had charged its drain node, the latch fell back, and FIRED fell again (chatter at the fire).
  Fixed by the 4:1 and 2:1 thresholds with the switched units, and by a cross-coupled latch load of
  about 1.15 times the diode, so that the latch snaps instead of sliding.
- With an 8:1 threshold and a non-snapping latch (cross-coupled load 0.85 of the diode), X sat at
  mid-rail at VIN = 1.148 V and the first inverter drew the whole 5 nA harvest, so VIN stopped rising
  and the circuit never fired. The first inverter's pull-down is now starved by the timer copy of the
  OUT1 load (MN1S), and the latch snaps. The case is worth keeping in mind: any crowbar current near
  a threshold above the harvest current stalls the ramp for good.
- At slow_cold in range H, VIN stops at 1.506 V with the whole 5 nA harvest drawn by the IP, and
  range H never fires. The latch has swapped, but the pMOS copies of its loads carry femtoamps at
  ss 0 C, so the starved first inverter leaves XB at 0.79 V and the second inverter conducts through
  both devices. Two attempts did not cure it and were taken out: a stronger pull-up in the second
  inverter (a closing edge at tt then ran 1.5 ms), and a first inverter pull-down no longer starved
  by the OUT1 copy (range H still stalled at slow_cold, a closing edge at tt ran 82.9 us and the
  start-up FIRE peak at fast_hot rose to 0.48 V). Note that X only reaches 1.155 V there, because
  the tiny copy currents at ss 0 C are matched by junction and gmin currents into NB. This is open
  and is the cause of the slow_cold rows with no value.
- Large sense copies (W = 1 um, L = 4 um) put about 100 fF on OUT1 and slowed the boosted latch to
  about 75 us. The loads and copies are now W = 0.42 um, at L = 1 to 4 um.

## Simulator

- With gmin = 1e-15 the whole-circuit transient stopped with "timestep too small" at the fire edges,
  always reported at DRV. The gate driver first had eight series triode devices with their gates on
  DRV, whose inner nodes floated while DRV was low. Their gates now sit at VIN with only the bottom
  device switched by DRV, which removed the failure in the segment where it first showed.
- The fire edges still failed in some runs. At gmin = 1e-14 with `chgtol=1e-16`, 3 of the 23 cycle
  runs of one sign-off (tt, two corners and 20 mismatch samples) stopped this way. These runs passed
  when repeated by hand until the sign-off command's start-up file was used, which sets
  `ngbehavior=hsa`. With that file, gmin = 1e-13 let all 23 runs finish. The benches that switch the
  gate (cycle, accumulate, drop, release, comparator) therefore use gmin = 1e-13. That is 0.1 pA per
  volt on the few junctions of TAIL and of the latch nodes, under 1% of their currents. The runs
  that read an idle current (the second run of the idle bench, the first run of the comparator
  bench) use 1e-15 and never fire.
- `itl4=200` and `chgtol=1e-16` are set for all runs.
- The idle bench first read the fire level at FIRE's crossing, where the closing gate had already
  pulled VIN down through the 1 kOhm source (1.40 V read for a 1.50 V fire). It now reads VIN 1 ms
  before FIRE starts to rise.

## Release

The release is the largest open problem. In the sign-off run named in the README, the release-step
bench, which drops VIN by 25% in 2 us inside the boost window, releases 14.7% below fire in range L
and 11.1% in range H at tt, and finds no release at the two other corners. In the cycle bench the
release comes 31% (L) and 39 to 40% (H) below fire at tt, after the charge sharing has nearly ended.
Three causes were found:

- The boosted latch needs tens of microseconds to swap at a moderate overdrive (58.8 us in the
  comparator bench at a drop of the sense current to 10%, same run), while VIN falls at up to
  17 mV/us as the gate closes. The latch nodes carry about 30 fF and the boosted currents are about 1 nA.
- Switching the mirror's boost leg in couples its drain swing through the W = 106 um device's
  gate-drain capacitance into TAIL, which rises by about 28 mV at boost and holds the latch fired
  until the one-shot ends (seen in a debug run of the integrated circuit, where FIRE fell as BOOST
  ended). One attempt
  split the leg into two halves of W = 53 um, one switched at its drain and one at its source, so
  that their swings cancel. TAIL then moved by under 10 mV, and the release at tt improved to 26%
  (L) and 28% (H). In the 20-sample mismatch run, though, sample 11 fired 31 times in range L at
  0.75 V (chatter 30), so the split was taken out again. A second attempt on top of it, with a 1:1
  comparator threshold once fired and a latch load without hysteresis, gave 22% (L) at tt but an
  incomplete first closing edge in range H and a release-step bench that no longer released before
  the bottom of the step, and was taken out as well.
- In range H the gate driver's closing ramp did not always start cleanly. In one run the first
  closing edge stalled part way and was reversed by the release, while the second ran in 11.8 us.
  The driver's self-biased reference has no start-up device, so this needs a look.
- C_D was first made equal to TAIL's gate area capacitance. In weak inversion the gates present
  about a third of that, so TAIL followed a VIN step at 0.62 of its size instead of the 1/3 of the
  DC share. C_D is now 10 um x 10 um.

The boost cannot simply be made larger. The charge drawn while fired is about B x 3 x I_T for the
fired time, and at B = 30 and I_T = 44 pA this already reaches 8.8 to 14.4 pC per fire at tt
(``cycle.charge_fired_pc`` in the sign-off run), against 30 pC planned for tt. A boost of 300 to 1000 would draw
100 pC to 1 nC per fire. A slower closing edge at VIN (not at PG) would give the latch time, which
the gate's Miller capacitor already sets. This is the next work on the release rows.

## Boost legs

The boost legs were first drawn short and wide (L = 0.15 um). In sky130 nfet_01v8 at these gate
voltages the current per square falls at short L (22 pA per square at L = 0.5 um against 112 pA at
L = 4 um, VGS = 0.24 V), so an L = 0.15 um leg gave a boost of 2.3 instead of about 30. The legs are
now L = 0.5 um: W = 106 um on TAIL (boost 30.3 in the mirror bench) and W = 1.55 um for each latch
unit on VB (boost about 26 in the latch bench). The mirror leg adds about 0.5 pF to TAIL, so C_D is
18 um x 18 um.

## String

- The range H device was first wired with drain and source swapped, so range H never fired. Fixed.
- The range H device is an nfet_01v8 of W = 10 um, L = 0.5 um with its body at VSS. Its body effect
  makes it drop about 0.35 V at the fire current.

## Second version

The second version takes the release out of the picoamp path. The mirror lost its hysteresis
and boost legs (ports `VIN TAIL ISNS VSS`), the stack lost C_D, and the latch lost its boost legs
and gained the reset switch MRST on OUT2. The row `mirror_hysteresis` went with the hysteresis
leg it measured. The comparator now holds the starved decision stage, the FIRED latch, the
one-shot, the RST timer, the sampler (C_S 22 units and C_K 3 units of 6 x 6 um MIM) and the
release comparator with its one-shot, fall-detector and trickle bias. The gate driver draws bias
only while BOOST is high.

What the removals changed, from `signoff sim` runs of the block benches on the second-version
schematics at tt 27 C:

- The latch bench's string, mirror and latch swap at 1.141 V (L) and 1.499 V (H), 1.248 / 1.656 V
  at slow_cold and 0.974 / 1.249 V at fast_hot. The first circuit fired at 1.134 / 1.486 V at tt in
  its cycle bench, so the level is essentially unchanged.
- The mirror copy ratio is 4.37 at tt, 4.34 at slow_cold and 4.43 at fast_hot. It read 5.80 at
  fast_hot in the first circuit, where the off boost leg's leakage added to the copy.
- Per block on a forced ramp to 0.9 V (range L, tt): stack 2.1 pA, latch with its reference
  73 pA, gate 1.9 pA. The idle bench reads 104 pA (L) and 114 pA (H) for the whole IP at 90% of the
  fire level, against 113 / 123 pA for the first circuit.

### Failures on the way

- The first comparator cut powered up with its reset latch (RESET, RESETB) stuck at mid-rail on
  a 0.5 V/s ramp. Its block bench ramped VIN in 50 ms, where the latches are kicked by their
  capacitors, so the failure showed only behind the harvester: the IP drew 4.5 nA at 0.9 V. At
  VIN = 0.3 V the stacked pMOS pull-up of RESETB carried 0.15 pA against 0.16 pA of nMOS leakage.
  The RESETB pull-down devices were made long (MRB1 L = 2 um, MRB2 L = 8 um) and the pull-ups
  wider (W = 2 um), and the comparator then drew 10 pA at 0.9 V.
- Its RST output was an analog copy of the latch current into four diodes, about 0.27 V at tt, so
  the latch reset was weak and the circuit fired again 6 ms after each release and oscillated at
  12 nA average. RST is now a full-swing inverter of RESETB. This costs charge: with RST at VIN the
  reset switch MRST pulls OUT2 to VSS and the diode load MD2 then carries 0.3 to 1 uA (figure from
  the comparator block runs of the first cut), so a reset of 1 to 10 ms draws about 0.3 to 10 nC.
  That is far above the 60 pC budget of a fire and is open. A reset switch that limits its own
  current, for example a long device or the analog level of the first cut with a stronger loop
  gain, is the next step.
- The first cut's decision stage trips when the OUT1 copy passes a quarter of the OUT2 copy,
  before OUT1 and OUT2 cross, so its decision delay reads negative (down to -10.8 ms at slow_cold in
  its block runs, about 5 mV of VIN). The row takes the delay from the crossing, so it needs a
  definition from the start of OUT1's fall before it means anything.
- With those two fixes range L cycles at tt in the cycle bench (fire 1.092 / 1.095 V, release
  13.2%, overshoot 0.76%, second fire 0.30% from the first, 10.8 pC drawn a fire). Range H stops
  at its first fire with "timestep too small" at the one-shot's output SHOTEND, or, with
  `rshunt = 1e14` in the cycle bench, draws 84 nA and never raises FIRE. This is open.
- The release part's first cut used a pfet_01v8_lvt leaker for the trickle, whose current spreads
  about 1e4 from ss 0 C to ff 70 C, so the fall detector was dead at slow_cold and the fired hold
  drew 10 nA at fast_hot. The trickle and the one-shot current now come from a
  threshold-difference reference like the latch's. The release block bench then met the late-load
  release (13 to 16%) at all three corners, but the boosted release delay is 3.3 us at slow_cold
  and 0.95 V and the fired hold draws 441 to 474 pA at fast_hot through the lvt load copies.
- Its block bench first ramped VIN in 2 ms, so its reference VB read 0.13 V at tt instead of 0.31 V
  and every boosted figure came out slow. The bench now ramps at 0.5 V/s from 0 V.
- The gate's first cut closed in 75 to 91 us, because after the Miller plateau PG fell at the ramp
  current into more than 10 pF. A replica pMOS sourced at VIN now pre-pulls PG to the pair's
  threshold and a replica sourced at VOUT finishes the edge once VOUT nears VIN, giving 24.6 to
  43.7 us. The ramp current still rises with VIN, so VIN falls at 31 mV/us in range H at fast_hot
  in the gate bench, against 20.
- The gate's 1 um fingers leak through their drain perimeter: 833 pA at ff 70 C for 2 x 1200 um.
  Wider fingers fall into the kit's next width bin, whose higher threshold carries under 10 uA at
  0.85 V ss 0 C. The pair is 2 x 1000 um with 1 um fingers, 62 pA off at fast_hot, so `gate_off`
  (10 pA, a row of the first version's 2 x 500 um pair) stays unmet.
- Attempts at `gate_off` (gate block bench at fast_hot, DRV low, VOUT at 0 V, VIN 1.45 V), each a
  `signoff sim` run: 2 x 1200 um in 1 um fingers, 833 pA; 2 x 1000 um in 1 um fingers, 62 pA; the
  upper device MU 1300 fingers of 0.9 um (1170 um) and the lower device ML 70 fingers of 40 um
  (2800 um) in a well of its own on MID, whose body at MID keeps its drain junction off VIN,
  17.7 pA. The last is the design now. The plan's own estimate for a pair sized from the ss 0 C
  release (design review finding V3) is 25 to 40 pA at ff 70 C, so the 10 pA row and the drop at
  the slow_cold release pull against each other; the row stays open with 17.7 pA.
- Minimum-length logic in the gate driver (L = 0.15 um) leaked 484 pA at ff 70 C in the fired
  hold. Those devices are now L = 0.5 to 1 um and the hold is 17 pA there.

### Comparator, third cut

The merged first cut was replaced by a logic half written again around four rules: no node that
a picoamp copy drives may sit between the rails in front of a strong gate, every latch must power
up safe from leakage alone, the release must latch before FIRED falls, and no device may be
longer than 8 um. The release half (sampler, release comparator and its bias) is unchanged. The
figures below come from `signoff sim` runs of the cycle, comparator and idle benches and of probe
decks that ramp the IP from 0 V with the harvester, on the schematics.

- FIRED is no longer a latch. DEC, with its own feedback, is the fired state, and FIRED is DEC and
  not RESET through a NAND. The first cut's FIRED latch powered up set at fast_hot at 0.2 V of VIN,
  and the gate then held VIN there for good through the 47 kOhm load.
- With FIRED combinational, the power-up state rests on DEC alone. DECB's pull-up MBY is an OUT2
  copy that outruns the leak of MN2 from about 0.2 V of VIN, and the NAND's pull-up MPS is 4 um
  wide against a 4 um long MSA, so FIREDB stays high with DEC low from the first 0.1 V at ff 70 C.
  Before this, FIRED rose at 0.25 V at fast_hot and locked the IP out.
- The decision's hold-down was a mirrored OUT2 copy, which costs idle current: 1.6 nA at fast_hot
  at gain 5.7. It is now a pair of long nFETs on VB of the release part's reference, which draws
  nothing while DEC is low. The comparator reads 4.7 pA at tt before the fire.
- The reset latch is a NOR pair set by REL and cleared by DONE. REL also raises RESET directly
  through MRSP. Without MRSP the pulse on REL ended as soon as FIRED fell, before RESET had risen,
  and the IP fired again at once, ten times in a release at tt.
- The release part and the logic both named an internal node RELB. xschem joined them, and the
  logic's inverter fought the release comparator's output stage with 27 nA. The logic's node is
  now RELN.
- The RST of the first cut pulled OUT2 to VSS through MRST and the diode load carried up to 1 uA
  for the whole reset. MRST is now in series with MRSB, a 2 um long nFET on the latch's VB, so the
  reset sink is about 16 Q units. The reset draws 1.4 pC at tt in the comparator bench.
- Capacitors from VIN to RESET (tilting the latch at power-up) pushed a current pulse into VIN
  whenever RESET fell, 7.8 nA at the end of the power-up reset at slow_cold. They are gone.
- The one-shot's chain of 40 pFETs at L = 20 um stopped every slow_cold run at its first time
  point, and at L = 8 um a chain of 40 whose gates switch with FIREDB stopped the fast_hot runs at
  the fire with "timestep too small" (and loaded FIREDB with 1.2 pF). Twenty devices converge, 40
  do not, and a chain at L = 16 um fails as well. The chain is now 20 devices at L = 8 um with
  their gates at VSS, always on, from VIN to SHOT, and the timing capacitor CS hangs from a node
  KICK that FIRED pulls low, so SHOT starts each fire near VSS and climbs back through the chain.
  The chain then acts as one long saturated pFET, so the width spreads with (VIN - Vt): 103 us at
  tt, 395 us at slow_cold and 55 us at fast_hot in the comparator bench. slow_cold misses the
  200 us bar (row `oneshot_width`).
- The RST timer charges its capacitor from an OUT2 copy, so its length follows the latch's own
  speed: 5.1 ms at tt, 1.3 ms at fast_hot and 89 ms at slow_cold in the comparator bench. The plan's
  1 to 10 ms is missed at slow_cold. A range L cycle at slow_cold takes about 0.3 s to recharge, so
  the long reset costs no fire there.
- DEC decides while OUT1 droops toward the swap, before OUT1 and OUT2 cross, so the decision
  delay reads negative (-6.7 ms at tt, -98 ms at slow_cold, -2.4 ms at fast_hot in the comparator
  bench, whose sense current rises by e every 0.12 s).

### Latch off while fired

The fired hold drew 229 pA at tt and 1.18 nA at fast_hot in the accumulate bench, against 100 pA.
A probe that splits the supply by block (gate closed on a full second stage, 0.5 s after the
fire) found the latch drawing 110 pA at tt in its swapped state (five Q units and the ISNS copy),
the decision stage 83 pA (MBY, an OUT2 copy, and the feedback fighting the VB hold-down) and the
release part 31 pA. The latch's own current already fills the budget, so it is now turned off
while fired:

- The sncd's RST no longer pulls OUT2 down. It opens MQS, the common foot of Q1 and Q2, and turns
  off the cascode MCAS, which cuts ISNS. The latch then holds no state and draws leakage only,
  and when RST ends it decides afresh with the string current at the release level. MRST and MRSB
  are gone.
- The comparator drives RST high while FIRED is high or the reset pulse RSTP runs. DEC's reset
  devices moved to RSTP, whose fall is starved by one VB unit (MQV), so DEC stays reset about
  0.1 ms at tt after the latch restarts.
- The timer ran on an OUT2 copy, which the latch no longer gives during the reset. It is now
  precharged to VIN outside RESET and run down by one VB unit (MTI) into CT (7 x 7 um).
- The hold-down MH1 and MH2 opens through MHE once DEC is high.

With this, from `signoff sim` runs of the accumulate bench, the fired hold draws 48 pA at tt,
11 pA at slow_cold and 560 pA at fast_hot, and the largest charge of a fire with the full stage is
32, 20 and 174 pC. At fast_hot the probe gives 32 pA in the stack (the string at the fire level,
which has no switch), 31 pA in the sncd and 478 pA in the comparator, of which about 450 pA is the
leakage of the release comparator's lvt loads. RST lasts 1.6 ms at tt, 8.0 ms at slow_cold and
0.34 ms at fast_hot in the comparator bench, where ff misses the plan's 1 ms but the cycle bench
shows no chatter at any corner. The latch's RST row still holds at all three corners (150 ms).

Three bench faults were found on the way:

- The release bench's step was triggered by FIRE through an RC against half of VIN, which the
  step itself pulls down, so the 2 us step fell in nanoseconds and every release read 25%, at tt
  too (25.3% in the sign-off run of 96f9d31, hidden behind the slow_cold error). The trigger now
  compares against half the fire level, and tt reads 15.8 / 14.9%.
- With the latch off while fired, OUT1 and OUT2 often never cross, so the comparator bench times
  the swap on a second, equal latch with the same sense current and no RST. Its crossing of S by
  VIN was interpolated by ngspice from the last point before `td`, where S equals VIN, and came
  out at the fire; VIN less S is now lifted by 1 V before the search starts.
- The late bench stopped the harvester while fired, and its 10 GOhm storage leak and the hold
  current pulled VIN down 12 mV/s at tt, so VIN met S within 10 s and the hold ended before the
  load. The harvester now holds VIN at its level at the fire, up to 5 nA, and the bench runs with
  rshunt 1e16, since 10 fA into C_S alone sank S by 5% in 10 s. At tt S then rises 1.6% in the
  hold and the release after it reads 12.5%. At fast_hot S reaches VIN within about 0.2 s and the
  release after the hold reads 0.1%, which is open.

### Second fire at slow_cold, attempts

The fourth cut meets these rows with the latch reset described there.

Rows fire_repeat_l and fire_repeat_h (second fire level within 1% of the first) miss at slow_cold
only: 1.02% and 1.41% in the sign-off run of fa99281, against 0.00003% at tt and fast_hot. A probe
copy of the cycle bench that also writes the latch's VB, OUT1, OUT2 and RST (`signoff sim` at
slow_cold on a scratch configuration) shows the cause. At ss 0 C the latch reference runs on about
0.06 pA, so VB settles with a time constant of about 0.35 s:

| event (range L, slow_cold) | VIN (V) | VB (mV) |
|---|---|---|
| 1 ms before the first fire | 1.268 | 334.3 |
| RST rises | 1.268 | 314.1 |
| gate closed, VIN at the release level | 1.100 | 303.4 |
| RST ends | 1.105 | 320.7 |
| 20 ms before the second fire | 1.246 | 329.8 |
| second fire | 1.256 | 330.0 |

The RST edge (the latch's foot MQS and cascode MCAS turning off) kicks VB down by 20 mV and the
drop of VIN at the fire by another 11 mV, much more than the 6 mV that VB's DC slope of
0.037 V/V asks for. VB gets most of it back while RST is high, but starts the recharge about
8 mV short and is still 4 mV short at the second fire, which lowers the trip current and the fire
level by 1%.

Attempts, each a `signoff sim cycle --corner slow_cold` run:

- Hold-down of DEC four times stronger, drawn sncd: no change in the second fire level.
- The next three could not be drawn in the time and ran with the sncd from its schematic, whose
  layout key was taken out of a scratch configuration. That baseline itself misses at slow_cold:
  the schematic sncd, unchanged, gives a second fire 13.1% (L) and 12.9% (H) below the first and
  chatter 6, where the drawn sncd gives 1.02% and 1.41% with no chatter. So these runs show the
  schematic latch's own miss and say little about the remedy:
  - a 22 x 22 um MIM capacitor from VB to VSS: VB no longer settles on the power-up ramp, and
    range L fires at 0.467 V;
  - leaker and diode both twice as wide (ML 160 um, MR 64 um): 13.1% and 12.9%, chatter 7, the
    same as the baseline. The wider reference would also add about 29 pA at fast_hot to the idle
    and hold currents, where the hold budget has no room left;
  - a half-width dummy nfet on QS driven by RST (MQD, W = 0.5 um, L = 0.5 um), to take up the
    charge that MQS lets go of when it opens: 13.1% and 12.9%, chatter 6, the same as the baseline.

A probe of the drawn sncd shows the kick itself: as RST rises, QS falls to -131 mV within 0.1 us
(the opening of MQS), and VB follows by 20 mV through the Q units. While RST is high, QS drifts up
to +100 mV on the Q units' current and takes part of VB back. The rows stay open with the figures
above. The dummy has still to be tried on the drawn latch, and the difference between the
schematic and the drawn latch at ss 0 C has still to be found.

### Simulator settings of the whole-circuit benches

- With ngspice's default `trtol = 7` the integrator took millisecond steps across the DEC snap and
  accepted one in which the reset latch sat in its other state: a reset with no release, seen as
  RESET rising in one step with no driver. With the time step held at 0.5 us around the event the
  same deck ran correctly. `trtol = 0.1` fixes it at a cost of about 20% in run time, and every
  bench that holds the comparator now sets it.
- rshunt 1e14, first added so that the fast_hot runs would not stop as DEC snapped, puts
  10 fA per volt on every node. At ss 0 C the latch's reference runs on 0.06 pA, and a probe of
  the sncd alone read VB 0.246 V with it against 0.321 V without it (`signoff sim` of a probe
  deck at slow_cold). Range L then fired at 1.05 V at slow_cold in the cycle bench, where the
  latch bench, which never had rshunt, swaps at 1.27 V. Every bench now runs at rshunt 1e16, at
  which the fast_hot runs still converge, and slow_cold fires at 1.256 / 1.669 V (L / H).
- gmin 1e-13 adds 0.1 pA per volt on every junction. At ss 0 C the latch runs on about 1 pA, and
  the range L fire level in the cycle bench read 0.75 V instead of 1.06 V. The whole-circuit
  benches now run at gmin 1e-15, with the rshunt of the item above. The release bench ran at gmin
  1e-13 and now runs at 1e-15 as well.

### Layout

`layout/draw.tcl` draws the stack, mirror and latch with the kit's device generators in Magic.
Devices sit in rows, every source and drain runs up to one metal2 track per net above its row,
every gate down to one below it, and a metal1 column right of the rows joins the tracks of each
net. Every row has a tap strip, and a second one over devices taller than 8 um keeps every
diffusion within the 15 um latch-up distance (Magic's LU.2 flagged the 20 um fingers of ML first).
The first run placed the generated pMOS cells by their centre, but a generated pMOS cell is not
centred on its origin because of its well, so the stubs landed 0.085 um off and broke metal1
spacing; devices are now placed by the extent read from the generated cell. The latch's Q1 sits
between the four Q2 units of each series stage, with a dummy at each end, and the mirror's input
diode sits between its four copies.

The comparator is drawn the same way, one list of rows for each part of the schematic (decision,
FIRED, sampler switches, sampler capacitors, release comparator, release bias, reset latch, RST
drive, timer, one-shot, chain), stacked from the bottom up. `signoff/comparator.toml` holds its
DRC, LVS and the sampler ratio row on the extracted comparator and sncd. Its box is
89.1 x 527.2 um, mostly columns, since most of its 87 nets span several rows.

- A device is one line, `{name type w l nf {pad nets left to right} gate}` with the schematic's
  total W, in a row whose body is VSS (nMOS), another net (pMOS in an nwell on that net) or `mim`
  (capacitors `{name w l top bottom}`). The script reads `build/xschem/comparator.spice`, takes
  the ports from its `.subckt` line, and prints a `netlist comparator:` line for every device
  that is missing, drawn with another type, size, net or body, or drawn but gone from the
  schematic. After a schematic change we run `make netlists layout`, edit or add the line of each
  device it names, and rerun `signoff run signoff/comparator.toml`. A new net needs nothing more.
- C_S and C_K are one array of 6 x 6 um units, given as `{S 22 K 3}`. `centroid_map` fills a
  square array with cells in pairs mirrored through its centre, the smallest count first, so K
  takes the centre and its two neighbours in the centre row and both centroids fall on the
  centre. A total that is not a square leaves holes. The kit's generator draws no dummy ring.
- A bottom plate reaches its metal2 track by a metal3 strap and a via2, a top plate by a metal4
  strap, a via3, a metal3 island 1.34 um from every capacitor (capm.11) and a via2. XCS and XCR_F
  are 32 um, over the generator's 30 um limit, and are drawn with its limits raised; DRC passes.
  MR_BO's single 40 um finger gets a tap strip beside it.
- VB is set by leakage alone, so MR_RL keeps VB on its two inner pads. The first cut of the
  comparator, against the older schematic, had VB on the outer pads and came up fired at
  fast_hot.
- The first drawing of the current schematic, with only K joined left of the rows, passed DRC and
  LVS at once and gave a sampler ratio of 0.880, 0.881 and 0.884 at tt, slow_cold and fast_hot,
  extracted, against 0.878, 0.880 and 0.878 on the schematic. Its release delay was 6, 23 and
  4 us against 1, 2 and 1 us on the schematic (both from `signoff run signoff/comparator.toml`
  and `signoff sim signoff/comparator.toml comparator --schematic`). The release comparator's
  X1, X2, Y, NM and LK ran out to columns at the right edge and carried about 40 fF each in
  `signoff extract`, against a few femtofarads of devices. These nets and NS, CS and RELB now
  join on columns left of the rows, packed into shared lanes, which takes them to 14 to 22 fF and
  the delay to 4, 14 and 3 us. That is still over the whole circuit's 1 us row. The bench sees
  every edge from Y to DRV in one time point, so the delay is resolved to about 1 us.
- Joining the decision nets (DEC, DECB, COPY, FEED, HOLDE, HM) on the left as well took DEC from
  41 to 17 fF, but the RST pulse at tt fell from 1.68 to 0.83 ms (1.57 ms on the schematic), with
  no change on TIMER's wiring. We left those nets on the right; the cause is not found yet.
- With the final drawing, `signoff run signoff/comparator.toml` passes: DRC and LVS clean and a
  sampler ratio of 0.882, 0.882 and 0.885 at tt, slow_cold and fast_hot, extracted.
- In a copy of `signoff/leiharvestgate.toml` with the comparator's layout key, `signoff sim COPY
  cycle --corner tt --samples 0` fired at 1.147 and 1.504 V and released 14.6% and 14.1% below
  fire in range L and H, two cycles each and no chatter, against 12.9% and 12.9% with the
  schematic comparator in the same run of the project's configuration. The comparator bench in
  that copy met every row but the release delay. The layout key stays out of the project's
  configuration until the release part is settled.

#### Ratioed devices as unit instances

The kit's mismatch models give each instance one draw, so a ratio drawn as one device with more
fingers gives each side a single draw and does not spread as the silicon would. The comparator's
three ratios are now drawn as separate instances of one unit size.

| device | before | now | ratio against |
|---|---|---|---|
| MS_FP1 | pfet_01v8 80 / 1, 40 fingers | `MS_FP1[39:0]`, 40 units of 2 / 1 | MS_FP2 |
| MS_FP2 | pfet_01v8 86 / 1, 43 fingers | `MS_FP2[42:0]`, 43 units of 2 / 1 | MS_FP1 |
| MR_HT | pfet_01v8 0.84 / 1, 2 fingers | `MR_HT[1:0]`, 2 units of 0.42 / 1 | MR_FD, 0.42 / 1 |
| MR_BO | nfet_01v8 2 / 1 | `MR_BO[1:0]`, 2 units of 1 / 1 | MR_BD, 1 / 1 |

- xschem netlists a vectored instance as one device per unit (XMS_FP1[0] to XMS_FP1[39]), and a
  single-bit label on a pin reaches every unit. The comparator netlist holds 296 devices against
  213, each with mult=1 and m=1.
- The layout script draws XMS_FP1[7] as xms_fp1_7, because Magic reads brackets in a cell use as
  an array index. Its netlist check now also reports any device whose m, mult or MF is above 1.
- The MS_FP1 (A) and MS_FP2 (B) units alternate in five rows of 17, 16, 17, 16 and 17 units. A
  long row runs BABA and ends on B, and a short row runs ABABABAB BABABABA. Each row reads the
  same from both ends, the rows mirror top to bottom and the short rows are indented by half a
  unit pitch, so both centroids fall on the centre of the group. Each unit's drain faces the
  centre of its row. The mirror drawn side by side, an open point of the sampler hold, is closed.
  The input stacks still alternate unit by unit in one row.
- MR_FD sits between the two MR_HT units, and MR_BD between the two MR_BO units.
- The comparator grows from 104.9 x 638.7 um to 104.9 x 667.9 um.
- Separate units share no diffusion, so the drain and source areas of MS_FP1 and MS_FP2 double,
  to 0.58 um2 a unit against about 0.29 um2 a finger before. The schematic carries the unit
  values, which are also what Magic extracts.

Schematic comparator bench, `signoff sim signoff/leiharvestgate.toml comparator --corner CORNER`,
on an untouched checkout of c5ebd57 (before) and with the units (after):

| row | limit | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|---|
| comparator_release_delay (us) | at most 1 | 0.526 | 0.524 | 0.897 | 0.945 | 0.491 | 0.457 |
| comparator_decision (us) | at most 1000 | -514 | -513 | -2853 | -2855 | -269 | -268 |
| comparator_ramp_current (nA) | at most 2.5 | 0.570 | 0.671 | 0.189 | 0.544 | 1.232 | 1.238 |
| sampler_ratio | 0.86 to 0.90, tt 0.87 to 0.89 | 0.8829 | 0.8864 | 0.8824 | 0.8940 | 0.8850 | 0.8852 |
| oneshot_width (us) | 50 to 200 | 93 | 93 | 200 | 200 | 51 | 51 |
| comparator_idle (pA) | at most 15, tt only | 2.33 | 2.43 | 0.26 | 0.32 | 63.8 | 64.2 |

Every row is met where it applies. The bench prints comparator_idle and the typical sampler
ratio at every corner, but both are tt rows.

The sampler ratio moves with the bench's reading of VIN, not with S. A probe copy of the bench at
slow_cold that dumps the waveforms (run through a scratch configuration in build/probe) shows
VIN at 1.1865 V as FIRED crosses 0.55 V and S holding 1.04695 V in both designs, a ratio of
0.8824. The bench reads VIN `at=$&tfired`, and `$&` passes the time with six digits. FIRED
crossed at 2.6729849 s before and at 2.6729746 s after, and both became 2.67298 s. That is before
the edge in the first run and 5.4 us after it in the second, when the bench's own drop has taken
VIN to 1.1711 V. At tt S reads 1.1172 V against 1.1173 V, and a probe with the old per-finger
diffusion areas on the units read 0.8829, as before. Reading VIN with `when` at the FIRED
crossing, as sheld is read, would remove the step. The bench is not changed here.

The peak of the ramp current also moves between runs: the same tt probe read 0.520 nA against
0.570 before and 0.671 after. Its rise to 0.544 nA at slow_cold is not traced.

`signoff run signoff/comparator.toml` at 978b357 ends with SIGNOFF PASS, in 25.5 minutes. DRC and
LVS are clean, and the extracted comparator reads a sampler ratio of 0.8867 (tt), 0.8903
(slow_cold) and 0.8968 (fast_hot), against 0.887, 0.886 and 0.895 in the CI run of aa4d76d. At
fast_hot that is 0.003 under the bar, less than the bench's rounding of the FIRED time can move a
reading. The same extracted runs print a release delay of 2.6, 4.7 and 1.8 us and a one-shot of
93, 209 and 50 us, which this configuration does not judge. The planted fault, regenerated
against the new drawing, reads 0.9245, 0.9290 and 0.9339 and fails the sampler ratio row.

### Whole circuit with the drawn comparator

With the comparator's layout key added to a scratch copy of the sign-off configuration, a whole
`signoff run` at the design of commit 5cff82a (stack, mirror, sncd and comparator extracted)
passed 47 of 63 rows against 49 with the schematic comparator. The release delay read 3 to 14 us
(schematic 1 to 2 us), and release_step_l and release_step_h (25.0 and 25.1% at slow_cold),
oneshot_width (204 us at slow_cold), startup_gate_follows_vin (0.18 V at slow_cold) and the slow_cold
drop bench (no release) missed, while late_hold_release and fire_repeat_l passed there. The slower
release comes from the wiring on the release comparator's high-impedance nets, 14 to 22 fF each.
Since rows met on the schematic would be lost, the sign-off keeps the schematic comparator until the
release part is reworked, and the comparator is signed off alone in `signoff/comparator.toml`.

### Planted circuit fault

`tests/faults/ck_unit_on_s.patch` puts the third C_K unit's bottom plate on VSS instead of KBOT in
the schematic and in the layout, so the unit joins C_S, and the comparator configuration must then
fail its sampler ratio row. With the drawn comparator of the fourth cut the fault's runs read
0.925 at tt, 0.932 at fast_hot and 0.924 at slow_cold against 0.90. The slow_cold run took 12
minutes of one core (`signoff sim signoff/comparator.toml comparator --corner slow_cold` on a
patched copy with a longer time-out), against about 3 minutes without the fault, and the first CI
run of the fourth cut stopped it at the bench's 12 minute time-out, which left the fault uncaught.
The bench's time-out in the comparator configuration is now 30 minutes. The fault first tried was the sampler's switches without their non-overlap (the charge-share
switch driven by FIRED directly), but the comparator bench at tt read a sampler ratio of 0.8784,
as without the fault, because the sample switch opens within nanoseconds of FIRED, so it could not
serve as a planted fault.

### Release part at 41899aa: what the failing rows traced to

This is the state before the fourth cut, which mends these rows.

The release part is unchanged at this commit. The rows below are still missed, and two trial
schematics were measured and not kept. Each figure comes from `signoff sim` (schematic, sncd
extracted), either on the project's benches or on probe decks run through a local configuration
that includes `signoff/leiharvestgate.toml`.

**Release delay at slow_cold.** The comparator bench at head reads 2 us at slow_cold
(`signoff sim ... comparator --corner slow_cold`). The figure has a 1 us step, because `meas`
keeps seven digits and the crossing sits near 2.7 s (tcross 2.702824 s, tdrv 2.702826 s in the
run log), so a pass needs a true delay well under 1 us. A probe copy of the bench that writes the
waveform shows why it is slow:
- MR_BO runs from VB (about 0.3 V) and gives a few nA at ss 0 C, not the planned 100 to 200 nA.
  The whole comparator draws 5 to 10 nA during BOOST, and Y rises from 0.09 to 0.5 V over the
  2 us after VIN crosses S.
- The lvt diodes (W/L 0.1) need 0.58 V at that current, so X1 sits at 0.456 V against CS at
  0.445 V with VIN at 1.04 V. The pair works in deep triode, with little gain.

**Hold current at fast_hot.** A diode that carries less than its own VGS = 0 current sits a few
millivolts below VIN, and every lvt copy of it then passes its full off current, about 100 pA
for W/L 0.42/4 at ff 70 C. MR_P1, MR_P2 and MR_LK each pass that, and MR_LC copies MR_LK.
Neither a longer nor a stacked lvt device cuts this by the factor of about 20 that the budget
needs, so the lvt half has to be cut off in the hold. The same leak, through MR_LK, is what
blocks the release in the drop bench at fast_hot: that bench lowers VIN by 0.45 V/s, so the fall
detector gives under 1 pA against a 100 pA bias on Y.

**S drift at fast_hot.** Device probes (`probe_dev`, ff 70 C, 0.12 V across, VGS = 0):
- MR_SS as drawn passes 0.27 pA into S, 0.06 pA of it through its drain junction. At L = 4 the
  channel passes under 10 fA, and the junction is left.
- A p+ diffusion on S in an n-well at VIN leaks about 60 fA at ff 70 C for the minimum 0.42 um
  device. The models also give about 10 fA for a junction of zero area at every corner.
- An off nfet_01v8 (L = 0.5) with 0.88 V on its drain passes 2 pA toward VSS.
- With the source and the well of the inner device 3 mV above S, the leak into S falls to 6 fA.

The late row needs under about 7 fA upward into C_S, so a long or stacked switch with its well
at VIN cannot meet it. The well of the inner switch has to follow S within a few millivolts,
which takes a follower. A picoamp follower with a pfet_01v8 mirror has no headroom at ss 0 C. It
then settles low, which would forward-bias the junction on S, so this was not built.

**Trials.** Both trials moved L1, L2, P1 and P2 onto a rail VP, tied to VIN by a pfet_01v8
(MR_HS) only while BOOST is high. They also fed MR_BO from a pfet_01v8 reference (two
W/L 0.42/8 in series into an nfet diode, mirrored 2:1), which gives 16 to 45 nA over the corners
at 1.05 V. MR_LK and MR_LN were removed.
- In the first trial, a copy of the F current (a second common gate on F into a pfet_01v8 diode)
  let a header on VP run the lvt half while VIN falls. MR_LC became a fixed pull-down on Y of a
  fifth of the VIN side. The comparator bench read 1778 us at slow_cold and 3 us at fast_hot,
  because the pull-down needs a larger input step than the pair gives.
- The second trial replaced the header with standard-Vt diodes and copies (pfet_01v8 W/L 1/1) in
  parallel with the lvt ones. These carry the trickle and the fall detector with real gain and
  leak femtoamps. Without the pull-down on Y, the comparator bench read a release delay of 0 us
  (under the 1 us step) at slow_cold and fast_hot. Every slow_cold row passed. At fast_hot,
  comparator_idle read 58 pA (limit 15) and the sampler ratio 0.862, against 0.877 at head. The
  trial with the pull-down on Y read the same idle current. Neither cause was found, and the
  whole-circuit benches were not run on either trial.

## Fourth cut: release comparator, sampler hold and latch reset

The three parts below were reworked side by side, each against its own benches with the other
two at 41899aa, and then merged. Their figures are from `signoff sim` on the schematic comparator
with stack, mirror and sncd extracted, at the commit each names. What the merge itself changed,
and the whole-circuit figures after it, are in "Merge of the fourth cut".

### Release comparator, fourth cut

#### Design

The nMOS pair MR_M1 (VIN) and MR_M2 (S) on the tail CS is kept, and so is its bias: the one-shot,
the fall detector and the trickle, all gated by FIRED. What changed is which loads carry which
current, and a second pair that decides while VIN stands still.

- The lvt diodes MR_L1 and MR_L2 (W/L 1/1) stay on VIN. By KCL a diode carries only the pair
  current, so it wastes nothing in the hold. They are ten times the W/L of the old 0.42/4, so that
  X1 and X2 keep the pair out of deep triode at the one-shot current at ss 0 C.
- The lvt copies MR_P1 and MR_P2 (1/1) sit on a rail VQ. MR_HQ ties VQ to VIN only while SHOTEND is
  low (inside the one-shot). Otherwise VQ is fed by MR_FQ, a pfet_01v8 copy of the fall detector.
  The copies were what leaked in the hold (an lvt device at VGS = 0 with its full drain voltage
  across it), so they now run only when there is a current worth copying.
- The fall detector copy is a second common gate MR_FC2 on F (0.42/2), switched by MR_TS2, into
  the pfet_01v8 diode MR_FD. It takes about a quarter of the F current.
- The hold pair decides while VIN stands still. Two lvt pMOS, MR_H1 (gate VIN, drain Y) and MR_H2
  (gate S, drain ND), share the tail HTAIL. The nMOS mirror MR_HN and MR_HC (0.42/4) pulls Y down
  with the S side. The tail MR_HT is twice MR_FD. An lvt pMOS pair can sit at a VGS below zero
  because its tail source limits its current, so its off current does no harm. At ff 70 C it is
  the only part that decides at picoamps.
- MR_BO (2/1) mirrors MR_BD 2:1. MR_BD is fed by four pfet_01v8 of 0.42/8 in series from VIN. The
  first of them, MR_BR1, has its gate on SHOTEND and is also the switch.
- The trickle is eight nfet_01v8 of 0.42/8 in series (MR_T1 to MR_T8), about 25 pA at ff 70 C
  against 51 pA with four.
- MR_YF (pfet 0.42/1, gate RELB) pulls Y up once RELB starts to fall, and MR_YR (nfet 0.42/4, gate
  FIREDB) parks Y low while not fired.
- MR_LK, MR_LN and MR_LC are gone.

#### Bench fault: sampler ratio and release delay in the comparator bench

The earlier trial's sampler ratio of 0.862 at fast_hot came from a fault in the comparator bench,
not from the circuit. `$&tlast` is expanded with six digits, so at 2.97 s `at=$&tlast` read S
about 4 us after the crossing instead of 1 us before it. With a release under 1 us, FIRED had
fallen by then, S had rejoined VIN, and the bench took VIN (1.152 V) for the held level. A probe
(`signoff sim` of a copy of the bench at fast_hot) showed S at 1.1711 V up to the crossing. The
same rounding gave the release delay its 1 us steps.

The bench now reads S with `find ... when above=0` at the crossing itself, and it measures the
delay as one `trig`/`targ` interval. We tried `set numdgt=12` first, and it does not change the
expansion.

| design | bench | sampler ratio at fast_hot | release delay at fast_hot |
|---|---|---|---|
| earlier second trial rebuilt | old | 0.8634 | 0 us |
| earlier second trial rebuilt | new | 0.8776 | 0.276 us |

The ratio still moves by a few tenths of a percent between runs. S holds exactly the same level
(1.11175 V at tt in two designs), but the bench reads VIN at the FIRED crossing of 0.55 V, and its
own VIN drop begins near there. The reading then depends on the slope of the FIRED edge.

#### Attempts

Every figure comes from `signoff sim signoff/leiharvestgate.toml BENCH --corner CORNER` on the
schematic comparator, unless a probe is named. Probes are copies of the benches under build/probe/
run through a scratch configuration.

**The earlier second trial, rebuilt.** MR_L1, MR_L2, MR_P1 and MR_P2 (lvt, 1/1) sat on one rail VP,
switched by MR_HS (gate SHOTEND), with pfet_01v8 diodes and copies of 1/1 on VIN in parallel.
- Comparator bench (fixed bench): delay 0.29, 0.53 and 0.28 us, and sampler ratio 0.878 at
  tt, slow_cold and fast_hot.
- Accumulate at fast_hot: hold 564 pA, charge 157 pC. Drop at fast_hot: no release.
- A probe of the hold (the accumulate bench with the supply split by block) showed
  X1 = X2 = CS = VIN - 0.42 V. A pfet_01v8 diode needs 0.50 V at 10 pA at tt (0.58 V at ss 0 C,
  0.38 V at ff 70 C), while the nMOS pair needs 0.18 V (0.24 V and 0.08 V). The standard diodes
  therefore leave no headroom at any current, and the pair sits in triode with no steering. The
  shared rail also joined X1, X2, NM and Y through the lvt devices, which drew 480 pA.

**One switch per lvt device** (VP split into four switched rails): hold 203 pA at fast_hot. The
comparator was still dead in the hold, for the headroom reason above. We dropped it.

**Hold pair with starved copies, four-device trickle, HT equal to FD:** the comparator rows were
met, with hold 197 pA and charge 85 pC at fast_hot, but the drop bench at fast_hot gave no
release. A probe of the drop bench showed Y stuck at 0.35 to 0.40 V, because the copies on VQ and
the hold pair pulled about equally.

**HT four times FD, drawn as W = 1.68 in one finger:** Y went lower, not higher. MR_HT carried 1.2 pA
against 7.1 pA in MR_FD, because a 1.68 um finger falls into a higher-threshold width bin. Four
fingers of 0.42 um fixed it. MR_HN and MR_HC became 0.42/4, since at 1/1 their leak at ff 70 C
(about 1 pA) matched the hold pair's current.

**Partial release in the hold.** At fast_hot, Y then rose slowly to mid-rail as VIN crossed S. REL
came as a partial pulse and FIRED glitched. C_K was reset and joined again, and S fell by 12%
instead of releasing. MR_YF (positive feedback from RELB) fixed it: drop_l -1.11 mV, drop_h
-1.78 mV, edge 24.8 us at fast_hot.

**Stale Y.** In range H of the drop bench at tt, Y stayed latched high after a release. When the IP
fired again at the end of RST, the FIRED edge was taken in one step in which EN also rose, and
the gate released within 0.5 us ("closing edge ... incomplete"). MR_YR parks Y low while not fired,
and the drop bench at tt then passed.

**One-shot current.** With two 0.42/8 in series and MR_BO 2:1, the third fire of the accumulate bench
drew 64.6, 76.3 and 89.0 pC at tt, slow_cold and fast_hot, against 30.9, 18.6 and 172.7 pC at head. A
probe at slow_cold put 55.7 pC of it in the comparator within 0.2 ms of the fire. The square-law
reference gives about 100 nA at VIN = 1.27 V at ss 0 C, and the tail and the copies each carry
MR_BO's current.

| reference | MR_BO | delay at slow_cold | third fire tt / slow_cold / fast_hot |
|---|---|---|---|
| two 0.42/8 | 2:1 | 0.60 us | 64.6 / 76.3 / 89.0 pC |
| four 0.42/8 | 1:1 | 1.14 us | 32.8 / 32.0 / 67.6 pC |
| four 0.42/8 | 2:1 (kept) | 0.83 us | 42.0 / 45.9 / 73.8 pC |
| four 0.42/8, C_F doubled to 4 pF | 1:1 | 1.07 us | 33.1 / 32.1 / 68.0 pC |

Doubling C_F costs VIN no charge, because the fall detector current circulates through C_F. It
bought only 0.07 us, though, so it was not kept. A probe of the comparator bench at slow_cold
splits the 0.87 us as follows: Y crosses mid-rail after 549 ns, then the output stage
(MR_ON1 of L = 1 um) takes 127 ns to RELB, 91 ns to REL, and 30 ns from REL to DRV.

**Hold pair tail halved** (MR_HT 2x, MR_FQ at L = 2): hold 217 to 198 pA and charge 73.8 to 69.5 pC at
fast_hot. late_release at tt went from 15.7 to 17.0% (limit 20) and late_hold_release at fast_hot
from 8.8 to 10.3%. Kept.

#### Final figures (schematic comparator, commit ada71f1)

Commands: `signoff sim signoff/leiharvestgate.toml comparator accumulate drop late --corner
tt,slow_cold,fast_hot -j 2` and `signoff sim signoff/leiharvestgate.toml cycle release --corner
tt,slow_cold,fast_hot --samples 0 -j 2`.

| figure | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| release delay (us) | 0.551 | 0.867 | 0.523 | 1 |
| comparator idle (pA) | 2.2 | 0.24 | 60.4 | 15 at tt |
| sampler ratio | 0.8831 | 0.8793 | 0.8774 | 0.86 to 0.90, 0.87 to 0.89 at tt |
| one-shot (us) | 101 | 197 | 56 | 50 to 200 |
| comparator ramp current (nA) | 0.33 | 0.12 | 0.96 | 2.5 |
| hold current (pA) | 23.3 | 5.5 | 197.8 | 100 |
| charge, full stage (pC) | 9.7 to 40.9 | 11.3 to 45.7 | 7.6 to 69.5 | 60 |
| gate drop L / H (mV) | 0.84 / -0.13 | 0.47 / 0.28 | -1.08 / -1.76 | 150 |
| forced closing edge (us) | 20.9 | 19.2 | 24.8 | 50 |
| release step L / H (%) | 15.0 / 14.0 | 14.6 / 13.8 | 15.5 / 14.4 | 8 to 20 |
| cycle release L / H (%) | 12.8 / 12.5 | 12.5 / 12.4 | 13.1 / 12.7 | 8 to 20 |
| chatter | 0 | 0 | 0 | 0 |
| fire repeat L / H (%) | 0.0004 / 0.0002 | 1.02 / 1.44 | 0.00003 / 0.00002 | 1 |
| overshoot L / H (%) | 0.36 / 0.12 | 0.25 / 0.09 | 0.50 / 0.22 | 3 |
| cycle charge (pC) | up to 18.3 | up to 29.3 | up to 11.5 | 60 |
| late release (%) | 17.0 | 15.5 | 15.2 | 8 to 20 |
| late release after hold (%) | 14.7 | 14.7 | 10.3 | 8 to 20 |
| S drift in hold (%) | 1.64 | -0.27 | 11.6 | at least -1 |

fire_repeat at slow_cold is the latch's VB kick (see "Second fire at slow_cold"). It reads the same
as at head.

#### Open

- **hold_current at fast_hot cannot reach 100 pA through the release part alone.** A probe of the
  hold at ff 70 C (supply split by block, device currents at the end of the run) gives 33 pA in the
  stack, 30 pA in the sncd and 21 pA in the gate. The comparator logic outside the release part
  leaks about 30 pA (about 2 pA for each short inverter device), the VB reference MR_RL 19 pA and
  the sampler's switch logic about 8 pA. That is about 140 pA before the release part's own
  trickle, fall detector copy and hold pair (about 55 pA now).
- **charge_fired_full_stage at fast_hot** is 40 pC of hold (198 pA for 0.2 s) plus about 30 pC of
  the one-shot and the gate. It follows the hold current. Less one-shot current misses the
  release delay at slow_cold (table above).
- **S drifts at fast_hot** (the sampler leak, mended by the sampler hold below). In the drop bench, S
  followed VIN up over the hold and then down, with an offset of about 26 mV. That offset is all
  the overdrive the hold pair gets. It releases, but with little margin.
- **Timestep jumps.** The glitch that MR_YR now masks was a FIRED edge with EN rising within 1 ns,
  which the long EN delay cannot give physically. This is the kind of step that trtol = 0.1 was set
  against.

### Sampler hold (finding V2)

S now sees a single diffusion, the drain of the inner sample switch MS_SI, and the well and
source of that switch are held a few millivolts above S by a follower that runs only while
fired. C_K no longer has a node of its own. Its top plate sits on S and its bottom plate KBOT is
driven: KBOT is at VIN while S samples, so C_K holds no charge, and KBOT falls to VSS after the
non-overlap, which takes S from VIN to 0.88 of VIN by the same 22 : 3 ratio as before. KBOT is a
NOR of KJ and RESET, so it rises again only when the reset pulse ends, some 0.3 to 8 ms after
the release, while S is back on VIN. The reset
devices of C_K (MR_KR1, MR_KR2, MR_KP) and the charge-share switch MR_KS are gone, and with them
the n+ junction on K that leaked toward VSS. MR_SS is replaced by the split switch. C_S and C_K
keep their 25 units, so the sampler costs no more MIM area.

The release comparator, VB's reference and the D1, D2, NAND, KJ and EN chain are unchanged.
The follower takes its tail from the comparator's VB, so a change to MR_RL or MR_RD moves it.

#### Devices

| device | type, W / L (um) | nets (d g s b) | reason |
|---|---|---|---|
| MS_SO | pfet_01v8 0.42 / 4 | GUARD D2 VIN VIN | outer switch; opens on D2, after MS_SI, so its channel charge lands on GUARD and not on S; long for its leak into GUARD |
| MS_SI | pfet_01v8 0.42 / 4 | S FIRED GUARD GUARD | inner switch, the one diffusion on S; its well follows S; at L = 4 the channel passes under 0.001 fA at 2 mV |
| MS_BP1 | pfet_01v8 0.42 / 1 | KBM KJ VIN VIN | lifts KBOT to VIN while S samples; L = 1 for its leak in the hold |
| MS_BP2 | pfet_01v8 0.42 / 1 | KBOT RESET KBM VIN | keeps KBOT low through RESET, so the kick of C_K on S comes after the release |
| MS_BN | nfet_01v8 0.42 / 4 | KBOT KJ VSS VSS | drops KBOT after the non-overlap; long for its off current with VIN on KBOT |
| MS_BR | nfet_01v8 0.42 / 4 | KBOT RESET VSS VSS | KBOT low while RESET is high |
| MS_FA1 to MS_FA4 | nfet_01v8 0.84 / 8, in series | FMIR ... FTAIL, gates on S | follower input; four in series raise its VGS so that the mirror diode fits; 0.84 wide for matching |
| MS_FB1 to MS_FB4 | nfet_01v8 0.84 / 8, in series | GUARD ... FTAIL, gates on GUARD | feedback side, matches MS_FA |
| MS_FP1 | pfet_01v8 80 / 1, 40 fingers of 2 | FMIR FMIR VIN VIN | mirror diode; wide so its VSG leaves the input stack 0.18 V at ff 70 C |
| MS_FP2 | pfet_01v8 86 / 1, 43 fingers of 2 | GUARD FMIR VIN VIN | three fingers more than MS_FP1, sets GUARD about 2.4 mV above S at ff 70 C |
| MS_FE | nfet_01v8 0.42 / 4 | FTAIL FIRED FT_0 VSS | runs the follower only while fired; long for its off current |
| MS_FT1 to MS_FT16 | nfet_01v8 0.42 / 8, in series | FT_0 ... VSS, gates on VB | tail, 3.6 pA at tt, about 11 pA at fast_hot, 1 pA at slow_cold |
| CR_K1 to CR_K3 | MIM 6 x 6 | S KBOT | C_K, bottom plate driven |

The new gate area is about 280 um2, most of it in MS_FP1 and MS_FP2 (166 um2).

#### Why a follower, and the window it has to hold

Device probes at ff 70 C (0.42 um pfet, junction areas from the kit's defaults): a p+
diffusion on S leaks 1.6 fA per mV of reverse bias to its well near zero bias, and 62 fA at
0.12 V. An n+ diffusion at 0.88 V leaks 72 fA toward VSS. At tt and ss 0 C the same junctions
leak 50 to 1000 times less, and the gates of MR_M2 and MS_FA pass no current in the models.
With C_S and C_K at about 1.9 pF:

- hold_drift (-1% of a 0.974 V fire in 10 s) allows 1.9 fA downward, so GUARD may sit at most
  1.2 mV below S;
- late_hold_release (at least 8%, against 14.5% without the hold) allows S to rise by about 6%,
  about 12 fA, so GUARD may sit up to about 7.5 mV above S.

Only fast_hot is tight. No well at VIN can meet the upward side, so the well of the switch on S
has to follow S.

#### Attempts and failures

Each figure is from `signoff sim` (schematic), either on the project's benches or on probe decks
run through a scratch configuration in build/probe that includes `signoff/leiharvestgate.toml`.

- First follower: a 5-transistor OTA with a W/L 1/4 nfet pair and a W/L 1/4 pfet mirror. The
  mirror diode needs 0.45 V of VSG at 7 pA at ff 70 C, while the input device's source sits only
  VGS (0.34 V) below S and S is only 0.12 V below VIN, so FMIR met FTAIL (5 mV apart) and the
  input device ran in triode. GUARD settled 57 to 85 mV below S and S sank 12.7% in 10 s in a
  standalone hold probe at fast_hot. This is the headroom problem the design notes named.
- The fix is a higher VGS on the input side and a lower VSG on the mirror: four W/L 0.42/8
  devices in series on each side and a W/L 40/1 mirror. FMIR then sits 0.12 to 0.18 V above
  FTAIL at ff 70 C and 0.10 V at ss 0 C on the range L fire level. A single input device with a
  W/L 20/1 mirror gave only 57 mV.
- With both switches on FIRED the comparator bench read a sampler ratio of 0.8917 at tt
  (`signoff sim signoff/leiharvestgate.toml comparator --corner tt`), over the 0.89 bar. A probe
  showed GUARD kicked to 1.42 V, 0.165 V above VIN, by the outer switch's channel charge, which
  reached S through the inner switch while it was still on. With MS_SO on D2 the ratio read
  0.8822.
- Trimming GUARD against S, late bench probe at fast_hot (`signoff sim build/probe/p.toml
  lateprobe --corner fast_hot`):

| MS_FP1 / MS_FP2 | GUARD less S | hold_drift | late_hold_release |
|---|---|---|---|
| 10 / 11 fingers of 4 um | +3.8 mV | +3.03% | 12.0% |
| 10 fingers of 4 / 4.2 um | -0.75 mV | -0.73% | 14.7% |
| 10 fingers of 4 / 4.3 um | -0.42 mV | -0.43% | 14.6% |
| 10 / 10 fingers of 4 um | -1.39 mV | -1.34% (missed) | 14.7% |
| 20 / 21 fingers of 2 um | +1.58 mV | +1.36% | 13.2% |

  The kit's continuous model moves the threshold with finger width, so a ratio made of wider
  fingers is not a clean ratio. Whole fingers of one width behave. The drain diffusion of
  MS_FP2 on GUARD also leaks into GUARD at ff 70 C and shifts the offset, which is why the
  sensitivity is about 55 mV per unit of ln(ratio) instead of n·UT.
- Mismatch, standalone follower with S forced at 0.88 of 0.974 V, 3 s settle, `signoff sim
  build/probe/p.toml mprobe --corner fast_hot --samples 40`: with the pair at W = 0.42 and the
  mirror at 20 / 21 fingers, GUARD less S was 1.48 mV mean, 2.53 mV sigma, and 6 of 40 samples
  fell below -1.2 mV. Doubling the pair width and the mirror width gave 1.51 mV sigma; with 40
  / 43 fingers the mean is 2.66 mV, the sigma 1.48 mV, and 1 of 100 samples falls below -1.2 mV
  (none above 7.5 mV).
- The KBOT driver first had MS_BN at L = 0.5, and the comparator's current before the fire at
  fast_hot rose from 57.6 pA (head) to 60.9 pA. With MS_BN at L = 4 and MS_BP at L = 1 it reads
  60.3 pA. The rest is the n+ junctions of the input stacks, which sit near VIN while idle
  (0.09 pA of it at tt).

- With KBOT driven by KJ alone, KBOT rose as soon as FIRED fell and pushed S up by 0.12 of VIN
  while the L = 4 switches were pulling it back to VIN. The cycle bench's overshoot rows (S less
  VIN when FIRE falls) read it: 1.16 / 2.54% at tt, 0.92 / 2.26% at fast_hot and 1.66 / 2.70% at
  slow_cold (range L / H), against 0.45 / 0.38% at tt at head (`signoff sim
  signoff/leiharvestgate.toml cycle --corner tt --samples 0` on a checkout of 41899aa). They
  were met, but with little margin. Holding KBOT low through RESET (MS_BP2, MS_BR) brought them
  to 0.72 / 0.56% at tt, 0.51 / 0.48% at fast_hot and 1.18 / 0.74% at slow_cold.
- At the range H levels the standalone follower probe gives GUARD 3.1 mV above S at fast_hot
  (1.249 V), 1.6 mV at tt and 1.3 mV at slow_cold, against 2.6, 1.2 and 1.0 mV at the range L
  levels.

#### Leakage into S, by path

Averaged from 1 s to 9.9 s after the fire in a probe copy of the late bench (10 s hold). A
negative junction current flows from GUARD's well into S, upward.

| corner | GUARD less S | MS_SI drain junction | MS_SI channel | gates on S | S over the hold |
|---|---|---|---|---|---|
| fast_hot | +2.4 to +1.7 mV | 3.0 fA upward | 0.0009 fA | 0 | +1.96% |
| tt | +1.2 mV | 0.02 fA upward | 0.000002 fA | 0 | -0.10% |
| slow_cold | +0.9 mV | 0.0013 fA upward | 0.00000002 fA | 0 | -0.08% |

The small fall at tt and slow_cold is the bench's rshunt (1e16 Ohm to ground on every node,
0.1 fA at 1 V), which the design cannot see.

After the fire GUARD slews down from VIN, and the large MS_FP gates make it undershoot: 56 mV
below S for about 2 ms at fast_hot, 80 mV for about 10 ms at tt and 125 mV for about 0.1 s at
slow_cold, then it settles. The charge S loses in that time is under 1 fC at every corner.

#### Results

Final schematic (commit 560202c), `signoff sim signoff/leiharvestgate.toml BENCH --corner CORNER`:

| row | tt | slow_cold | fast_hot | 41899aa |
|---|---|---|---|---|
| late_release (%) | 12.85 | 12.64 | 14.46 | 12.6 to 14.6 |
| late_hold_release (%) | 13.48 | 13.71 | 12.70 | 0.09 at fast_hot |
| hold_drift (%) | -0.099 | -0.084 | +1.96 | +11.55 at fast_hot |
| sampler_ratio | 0.8830 | 0.8847 | 0.8838 | 0.878 |
| comparator_idle (pA) | 2.14 | 0.25 | 61.0 | 2.01 at tt, 57.6 at fast_hot |
| comparator_release_delay (us) | 1 | 2 (missed, as at head) | 0 | |
| oneshot_width (us) | 100 | 197 | 56 | |
| hold_current (pA, accumulate) | 48.3 | | 566.8 | 45.1 at tt, 556 at fast_hot |
| release_l / release_h (%, cycle --samples 0) | 12.45 / 12.34 | 12.92 / 12.54 | 12.23 / 12.22 | 12.92 / 12.88 at tt |
| overshoot_l / overshoot_h (%) | 0.72 / 0.56 | 1.18 / 0.74 | 0.51 / 0.48 | 0.45 / 0.38 at tt |
| chatter | 0 | 0 | 0 | |
| cycle, 20 samples at tt | chatter 0, release 10.06 to 13.84% (L), 10.61 to 13.26% (H) | | | |
| two_stage_release (%) | 11.83 | 11.97 | 11.79 | 10.8 at tt |
| release_step_l / _h (%) | 15.06 / 14.60 | 19.01 / 17.37 | 14.29 / 14.17 | 19.09 / 17.36 at slow_cold |
| gate_drop_l / _h (mV) | 0.80 / -0.98 | | | |

fire_repeat_l / _h at slow_cold read 1.02 / 1.43%, missed as at head.

The follower adds 3.2 pA to the hold at tt and about 11 pA at fast_hot.

#### Open points

- Mismatch: 1 sample in 100 puts GUARD more than 1.2 mV below S at fast_hot, which would miss
  hold_drift on that die. Doubling C_S and C_K (25 more 6 x 6 um units, about 900 um2 of MIM
  and its spacing) would double the window; we did not do it.
- The n-well of MS_SI and its junction to the substrate are not in the schematic models. The
  follower sources that current, and it shifts GUARD by a little. An extracted run should
  confirm the offset.
- The mirror devices MS_FP1 and MS_FP2 are drawn side by side, not interleaved finger by finger,
  and the two input stacks alternate unit by unit in one row rather than in a common centroid.

### Latch reset and second fire (sncd)

These notes cover the reset of the sense latch and the second fire level at slow_cold. Every
figure comes from a `signoff sim` run; the command is given with each. Probe runs used copies of
the latch and cycle decks that also write the latch nodes, under `build/probe/`, through
`build/probe/drawn.toml` (the crossing corners plus tt, with the layout keys of stack, mirror and
sncd) or `build/probe/schsncd.toml` (the same without the sncd's layout key). Neither is
committed.

#### What the reset did before

The latch bench reported 150 ms of reset hold for the drawn latch at tt, slow_cold and fast_hot,
but the probe shows the latch never reset. With MQS open, QS floats up to 0.05 to 0.12 V, the Q
units keep a little current, and OUT1 and OUT2 stay where they were at the fire. At tt, OUT2 less
OUT1 read +0.31 V as RST ended and the latch fell back to its reset side only 5 to 10 ms later; at
slow_cold it stayed swapped for about 15 ms. The bench's `when v(swap)=0 rise=1` never triggers
on a swap that is already positive, so it printed the full 150 ms.

- `signoff sim build/probe/drawn.toml latch --corner tt --samples 0` (probe, drawn): swap +0.31 V
  at the end of RST, negative only 10 ms later.
- The same at slow_cold: swap +0.40 V at the end of RST, negative after about 15 ms.
- The same at ss_hot: swap +0.21 V during RST and after it, negative after about 12 ms.

On the schematic latch (the crossing runs), the swap happened to go negative during RST, so the
bench saw the swap come back at once: `signoff sim crossings/crossings.toml latch --corner
ss_hot --samples 0` gave 0.041 ms (L) and 0.021 ms (H). The probe shows why the latch decides
for the fire as it restarts:

- ISNS, cut by MCAS during RST, has been pulled to VSS by the mirror. When MCAS closes, OUT1
  shares charge with it and drops by 0.12 V within nanoseconds (schematic, ss_hot).
- QS drops from +0.1 V to 0 as MQS closes, and VB follows by -18 mV through the Q units, which
  takes about 37% off the trip current for a few milliseconds.
- At ss 70 C the string's 510 mV per decade leaves the sense current at about 60% of the trip
  current at 88% of the fire level, so both kicks are enough to decide for the fire.

The drawn latch differs from the schematic mainly by its wiring: OUT1 and OUT2 carry about 45 fF
each against about 10 fF, which makes the ISNS charge share small, and QS coupled to RSTB by
7.7 fF, which is where the -131 mV kick on QS at the fire came from.

The bench now counts the swap from min(OUT2, VIN) less OUT1, calls the latch swapped once that
passes +50 mV, and reads 0 ms for a latch still swapped as RST ends. The min() is needed because
OUT2 stays above VIN for milliseconds after the bench's 20 us fall, which the first version of the
change read as a swap (0 ms at slow_cold, range H, with OUT1 held at VIN).

#### The new reset

| device | size | reason |
|---|---|---|
| MPRE | pFET 0.42/1 | holds OUT1 at VIN during RST, so the comparator sees no fire and the latch restarts toward its reset side; long for a low leak into OUT1 |
| MDP | pFET 0.42/1 | charges DLY at once as RST rises |
| MDN | nFET 0.42/0.5 | discharges DLY once RST ends |
| MDS | nFET 0.42/2, gate VB | starves that discharge with about sixteen Q units, so the delay follows the latch's own speed |
| MCD | nFET 7/7 as a capacitor | about 400 fF on DLY |
| MGP | pFET 0.42/1 | raises CASG, the cascode's gate, once DLY has fallen |
| MGN | nFET 0.42/0.5, gate RST | cuts the cascode as RST rises |
| MGH | nFET 0.42/8, gate DLY | holds CASG low through the delay against wiring kicks; long, so the current is small while DLY crosses mid-rail |
| MSH | nFET 0.42/0.5, gate RSTB | VB hold between the reference (now VBR) and the Q gates (VB) |

MCAS is now gated by CASG instead of RSTB. When RST ends, MQS closes at once and Q1 and Q2
decide alone, four units against one, from OUT1 at VIN. ISNS joins 2 to 8 ms later, after the
latch has settled on its reset side, so neither the ISNS charge share nor the VB kick can flip it.
A probe of the latch bench (`signoff sim build/probe/drawn.toml latch --corner C --samples 0`)
puts CASG up 1.9 to 2.5 ms after RST ends at tt and 7.6 to 8.1 ms at slow_cold, while the latch
is 100 mV into its reset side within 1.5 ms at slow_cold and at once at tt. MSH opens before MQS
on RSTB's fall and closes after it on its rise, because its source sits at VB.

Cost: no idle current (DLY sits at VSS and CASG at VIN between fires). The idle bench reads
104.3 / 114.1 pA at tt, 25.8 / 35.7 pA at slow_cold and 443.3 / 473.8 pA at fast_hot, against
104.5 / 114.3 pA and 473.4 pA (H, fast_hot) before. Each reset charges DLY (about 0.5 pC) and
passes a small crowbar through MGH; the cycle bench's charge drawn while fired reads 8.9 to
15.5 pC at slow_cold (was 6.4 to 15.7).

#### Rows at the sign-off corners

From `signoff sim signoff/leiharvestgate.toml BENCH --corner C --samples 0` on commit 78ca0b7
(sncd, stack and mirror extracted), with the figures of 41899aa from the project's results
table and notes:

| row | tt | slow_cold | fast_hot | before (tt / slow_cold / fast_hot) |
|---|---|---|---|---|
| fire_repeat_l (%) | 0.0002 | 0.48 | 5e-6 | 3e-5 / 1.02 / 3e-5 |
| fire_repeat_h (%) | 2e-5 | 0.93 | 4e-5 | 3e-5 / 1.41 / 3e-5 |
| chatter | 0 | 0 | 0 | 0 / 0 / 0 |
| fire level L (V) | 1.1453 | 1.2292, 1.2352 | 0.9730 | 1.1468 / 1.2429 / 0.9740 |
| fire level H (V) | 1.5014 | 1.6517, 1.6671 | 1.2453 | 1.5035 / 1.6828 / 1.2453 |
| latch_reset_l, _h (ms) | 150, 150 | 150, 150 | 150, 150 | 150 on the old bench, which missed a latch still swapped |
| iq L, H (pA) | 104.3, 114.1 | 25.8, 35.7 | 443.3, 473.8 | 104.5, 114.3 at tt; 473.4 (H) at fast_hot |

The idle bench at tt 70 C reads 247.7 / 264.7 pA, as before. The cycle bench with its 20
mismatch samples at tt (`signoff sim signoff/leiharvestgate.toml cycle --corner tt --samples
20`) reads two cycles in each range and chatter 0 in every sample.

#### Attempts

Every run below is on the design of its item; the cycle runs are `--samples 0`.

1. OUT1 and OUT2 shorted by a pFET (MEQ, gate RSTB) during RST instead of MPRE, with the delay
   and the hold, schematic latch (`build/probe/schsncd.toml`):
   - latch at ss_hot and slow_cold: 150 / 150 ms;
   - cycle at slow_cold: fire_repeat 0.30% (L), 0.54% (H), chatter 0; at tt: 1e-5%, chatter 0;
   - cycle at fast_hot: chatter 8, second fire 12.8% below the first, fire levels down to 0.64 V.
2. The same drawn, first layout: `signoff run signoff/sncd.toml` failed latch_reset_l with
   0.001 ms at all three corners. RSTB ran beside OUT2 (9.1 fF) and CASG (10.1 fF), and VBR's
   column sat beside RSTB's (10.3 fF). As RST ended, OUT2 rose 0.17 V over OUT1 and the floating
   CASG rose to 0.12 V. The rows were reordered so that RSTB and RST run beside neither OUT2, VB
   nor VBR, the reset nets joined left of the rows, and MGH was added to hold CASG. After that
   RSTB couples less than 0.5 fF into OUT1, OUT2, VB, VBR and QS, and the sncd configuration
   passes.
3. Item 2 in the whole circuit: `signoff sim signoff/leiharvestgate.toml cycle --corner
   slow_cold` gave chatter 5 and fire_repeat 13.1% / 12.9%; at fast_hot chatter 7 and 12.8% /
   12.8%. With OUT1 and OUT2 shorted, both sat at mid-rail (0.53 V at VIN 0.85 V, fast_hot), and
   the comparator's OUT1 copy saw a fire as soon as RST ended; DEC rose 9 us later. MEQ was
   replaced by MPRE.
4. MPRE (first committed cut, 0132710):
   - cycle at slow_cold: 0.023% (L), 1.337% (H), chatter 0;
   - cycle at fast_hot: 4e-5% / 3e-5%, chatter 0; at tt: 3e-4% / 2e-4%, chatter 0;
   - latch at tt, slow_cold, fast_hot: 150 ms in both ranges.
5. VIN joined left of the rows (VBR to VIN wiring from 19.4 to 11.4 fF): cycle at slow_cold
   0.529% (L), 1.053% (H), chatter 0.
6. Item 5 with the reference twice as wide (ML 160 um, MR 64 um): 0.947% / 1.000% at slow_cold;
   idle at tt 70 C 283.4 / 301.6 pA against 247.7 / 264.7 pA. Not kept.
7. VB alone joined left of the rows (VB to OUT2 wiring from 6.5 fF to below 0.5 fF): 0.192% /
   1.151% at slow_cold.
8. VB and VIN both joined left: 0.624% / 0.901% at slow_cold, chatter 0; tt 2e-4% / 3e-4%,
   fast_hot 1e-5% / 3e-5%, chatter 0 (commit 4f6f7e9).
9. Item 8 without the hold (MSH's gate tied to VIN for the run): 0.013% / 1.004% at slow_cold.
   The hold stays.
10. Item 8 with MDS 0.42/2 and MCD 7/7, which takes three quarters of MDS's gate area off VB
    (the delay stays near 8 ms at slow_cold): 0.483% / 0.926% at slow_cold, 2e-4% / 2e-5% at tt, 5e-6% / 4e-5% at
    fast_hot, chatter 0 at all three. This is the design now.
11. Item 10 without the hold (MSH removed, VBR and VB one node again), VB and VIN joined left:
    cycle at slow_cold 0.650% / 1.046%, chatter 0; `signoff sim signoff/leiharvestgate.toml
    comparator latch --corner slow_cold`: oneshot 203 us, trip current 5.85 / 32.7 / 50.6 pA
    (unchanged).
12. Item 11 with VIN back right of the rows (VB alone left): cycle at slow_cold 0.554% / 0.986%,
    chatter 0; at tt 4e-4% / 4e-4% and at fast_hot 3e-5% / 2e-6%, chatter 0; oneshot 205 us at
    slow_cold; trip current at tt 28.3 / 60.3 / 102.7 pA (slopes 2.80 and 1.24 %/K) and at
    fast_hot 66.7 / 115.1 / 196.0 pA; idle unchanged within 2.5 pA. But the crossing run at
    sf_hot missed latch_reset_h with 0.272 ms: QS drifts to 0.2 V during RST, and without the
    hold its return to 0 as MQS closes pulls VB down by 56 mV. VB takes 2 to 3 ms to recover at
    70 C, and the delay there was only 0.25 ms, so the latch fired when ISNS joined.
13. Item 12 with MDS 0.42/8 (delay 0.8 ms at sf_hot): sf_hot still 0.783 ms (H); cycle at
    slow_cold 0.505% / 0.990%.
14. Item 12 with a full Q unit as the starve device (MDS1 to MDS4, 0.42/8 each): the crossing
    latch run at sf_hot holds 150 / 150 ms, but the cycle at slow_cold reads 0.299% / 1.068%,
    which misses fire_repeat_h.

Items 11 to 13 were not kept. The design handed back is item 10 (commit 97a79da).

#### Side effects on other rows

The hold isolates VB from the reference whenever RST is high, and the comparator holds RST high
during its power-up reset (VIN 0.22 to 0.37 V in the cycle bench). VB stays near 0 V through it
and then starts from the reference's level, which at 0 C leaves it behind for the rest of the
ramp. A probe of the comparator bench at slow_cold (`build/probe/cmp.sp`, VB written) reads VB
at 0.146 V against 0.209 V at 0.8 s, and 0.3208 V against 0.3297 V at the fire (2.67 s). The
smaller VIN and OUT2 coupling of VB accounts for about 3.4 mV of that (item 12 reads 0.3261 V).

- `signoff sim signoff/leiharvestgate.toml comparator --corner slow_cold`: the latch now trips
  30 ms earlier on that bench's sense current, at a VIN 15 mV lower, and the one-shot, whose
  width follows VIN, reads 215 us against 197 us. Row oneshot_width (at most 200 us at
  slow_cold) is lost. The first cut (0132710) read 210 us and item 12 without the hold 205 us,
  so every variant tried costs it; the row had 3 us of margin.
- The first fire at slow_cold falls about 1% (1.229 / 1.652 V against 1.243 / 1.683 V), inside
  the fire_l_corners and fire_h_corners rows.
- `signoff run signoff/comparator.toml` passes (DRC, LVS, sampler ratio, fault).
- `signoff sim signoff/leiharvestgate.toml accumulate --corner tt,slow_cold,fast_hot`:
  charge_fired_full_stage 173.1 pC and hold_current 557.8 pA at fast_hot, against 172.7 pC and
  556.0 pA; both stay missed as before.

We kept the hold. Without it (items 11 to 14) the one-shot reads 205 us and the trip current is
unchanged, but the restart at sf_hot needs a delay of a whole Q unit, after which range H's
second fire misses at 1.07%. A hold that stays closed through the power-up reset would keep most
of both, but the latch cannot tell that reset from a fire at its ports.

#### Why range H still has a deficit

VB couples to VIN by about 0.075 V/V (ML's gate-drain overlap, about 20 fF, and wiring), while
its settled value rises only about 0.01 V/V between 1.5 and 1.7 V. On the charging ramp
(0.5 V/s) VB therefore rides above its settled value by about the coupling times the ramp rate
times the reference's time constant. The fast fall at the release takes the full coupling off
VB, and during the 0.42 s recharge the lead only partly builds up again, so VB is about 4 to 5 mV
short at the second fire in range H. In range L the settled value rises about as fast as the
coupling, so there is little lead. The lead depends on the coupling capacitance and the
reference's transconductance, not on VB's total capacitance. A larger capacitor on VB would make
it worse, and a wider reference raises the overlap with the current. Items 5 to 8 lower the
wiring part. ML's overlap is what is left.

#### Trip current

`signoff sim signoff/leiharvestgate.toml latch --corner C` on the design now, against the same
on commit 41899aa:

| corner | 0 C (pA) | 27 C (pA) | 70 C (pA) | before: 0 / 27 / 70 C (pA) |
|---|---|---|---|---|
| tt | 25.3 | 60.3 | 101.6 | 27.4 / 61.0 / 102.9 |
| slow_cold | 4.96 | 32.3 | 50.1 | 5.75 / 32.8 / 51.0 |
| fast_hot | 65.8 | 114.8 | 194.9 | 66.1 / 114.8 / 195.8 |

The slopes at tt read 3.21 and 1.21 %/K against 2.97 and 1.22 %/K; both rows stay missed. The
27 and 70 C figures are within 2%. The 0 C figure moves because the bench steps VIN from 0 to
1.1 V and finds the trip 1 to 3 s later, before VB has settled at 0 C. A probe of that run at tt
(`build/probe/trip.sp`, the bench's trip part at 0 C only, run on both designs) shows VB lifted
to 0.075 V by the step against 0.100 V before, since VB now couples less to VIN. VB then reads
0.301 V against 0.305 V at 1 s, and 0.3212 V against 0.3221 V at 2 s, so the settled trip
current is unchanged and the row sees the bench's settling. MDS's gate on VB accounted for
0.5 pA of it at tt (24.8 pA with MDS 0.42/8).

#### Crossing corners

`signoff sim crossings/crossings.toml latch --corner CORNER --samples 0` (schematic latch, as
that configuration has no layout keys):

| corner | latch_reset_l (ms) | latch_reset_h (ms) | before, old bench (L / H, ms) |
|---|---|---|---|
| ss_hot | 150 | 150 | 0.041 / 0.021 |
| ff_cold | 150 | 150 | 150 / 0.033 |
| sf_cold | no swap on the range L ramp | | the same |
| sf_hot | 150 | 150 | 0.002 / 0.002 |
| fs_cold | 150 | 150 | 150 / 150 |
| fs_hot | 150 | 150 | 0.227 / 0.091 |
| ss_passives_low | 150 | 150 | 0.032 / 0.015 |
| ff_passives_high | 150 | 150 | 0.007 / 0.004 |

At sf_cold the latch does not swap below 1.5 V in range L, so the bench stops as before. At
sf_hot the reset figures are printed and the trip part then stops with no crossing, also as
before. The cycle bench at every crossing corner, `signoff sim crossings/crossings.toml cycle
--corner C --samples 0`, now reads chatter 0 at all eight (3 at ss_hot and 4 at
ff_passives_high before), with fire_repeat at most 0.35% / 0.54% (ss_passives_low) and
0.32% / 0.62% (fs_cold).

#### Still open

- oneshot_width at slow_cold is lost (215 us against 200), see the side effects above.
- fire_repeat_h at slow_cold reads 0.93%, inside the row with little margin. What is left is VB's
  lead on the charging ramp, set by ML's gate-drain overlap and by the reference's current. A
  wider reference helps range H but pushes range L's second fire up (item 6) and costs 35 pA at
  tt 70 C.
- The delay's length was not swept; its margin over the latch's settling is about five times
  at slow_cold.

### Merge of the fourth cut

The three schematics were merged as sets of lines: every line that either side removed is gone,
and every line either side added is kept. The merged comparator netlist was compared device by
device with the union of both sides' changes against 41899aa and matched on all 212 devices.

- **Drawing.** `layout/draw.tcl` draws the follower, the split switch (MS_SI in a well of its own
  on GUARD), C_K with its bottom plates on KBOT, and the release comparator's new devices. The
  comparator configuration reads DRC and LVS clean and sampler ratios of 0.886 (slow_cold), 0.887 (tt) and 0.895 (fast_hot) extracted in the CI run of aa4d76d.
  MS_FP1 and MS_FP2 are drawn side by side and not interleaved, and the input stacks alternate
  unit by unit in one row rather than in a common centroid.
- **Power-up of the drawn comparator.** Extracted, the comparator bench at slow_cold found DEC set
  at 0.33 V of VIN on the ramp from zero, with FIRED following and the IP drawing about 25 uA at
  0.38 V, so no release was ever seen. The schematic and the drawing of 41899aa power up with
  DECB rising on an early RSTP pulse. In the new drawing RESETB rose a little sooner, the RSTP
  pulse never came, DECB stayed near VSS and DEC's own feedback set it. The caps on DEC, DECB,
  RSTP and RESETB differ by only 10 to 25% between the two drawings, so the power-up state rested
  on a race of femtoamp currents. CDB, a MIM capacitor from VIN to DECB, now holds DECB near VIN on
  the ramp whatever the wiring. At 6 x 6 um (74 fF) it also slowed DEC's snap, and the comparator
  bench at tt read a sampler ratio of 0.8917 (VIN at the FIRED crossing 12 mV lower), over the
  0.89 bar. At 3 x 3 um it reads 0.8829 at tt, as without it, and the drawn comparator powers up
  with DEC at 0.02 V at slow_cold (`signoff sim` of a probe copy of the comparator bench through
  a scratch copy of `signoff/comparator.toml`).
- **One-shot.** With the latch reset of the fourth cut the one-shot read 216 us at slow_cold
  against 200, because the latch now trips at a lower VIN in the comparator bench and the chain's
  current follows VIN less the pMOS threshold. The chain's devices went from L = 8 to 7.3 um: 51,
  93 and 200 us at fast_hot, tt and slow_cold in the sign-off run. Both ends sit on their limits,
  and no length meets both with margin, because the chain spreads 3.9 times over the corners
  against a 4 times window. A one-shot timed by a resistor and a MIM capacitor would spread less,
  and has not been built.
- **Whole circuit.** `signoff run signoff/leiharvestgate.toml` (schematic comparator and gate)
  passes 56 of 63 items in the CI run of aa4d76d, and every row missed is on the pending list. The same run with the
  comparator extracted (a scratch copy of the configuration with its layout key) passes 49 of 63.
  There the release comes 1.9 to 4.3 us after VIN crosses S, so release_step_l reads 22.0 to
  23.4% and late_release 20.7 to 29.0%. The one-shot reads 209 us at slow_cold and
  startup_gate_follows_vin 0.18 V at slow_cold. The release comparator's high-impedance nets
  (Y, X1, X2, NM, ND) carry wiring of the same order as their devices' own capacitance, so the
  whole circuit keeps the comparator's schematic until the release part is drawn tighter.
- **Crossing corners.** `make crossings` at 1298cfc ran with stack, mirror and sncd extracted, as
  the sign-off does; the runs at fa99281 had simulated all five blocks from their schematics, and
  most of the chatter and reset failures recorded then were the schematic latch's. Now the latch
  holds its reset at seven of the eight crossing corners and the cycle bench shows no chatter in
  the 20 samples at slow_cold and at fast_hot, and the drop bench meets its rows on all 20 samples
  at slow_cold. What still misses is on the pending list. The largest is fs 70 C, where the
  latch's trip current falls to 11 pA at 70 C against a string that still conducts, so both ranges
  fire near 0.6 V and release at once: the Q units are nMOS and the string is mostly pMOS, and
  a skewed process moves them apart.
  The rerun at a57a2bc, with the comparator's ratioed devices as unit instances, finds the same
  misses. The fs 0 C release delay reads 1.22 us (1.12 before), and at fast_hot the range L
  releases of the 20 samples overshoot S by up to 4.39% (3.54 before) in 6 of 40.

## Model

The model (`model/`) takes each string device's gate-source voltage against the string current,
the mirror gain, the latch's trip current against VIN, the sampler ratio, the release delay and
the VIN slope through S from block runs at the sign-off corner, and fits
V_fire = sum of Vgs_i(I_T / a). The model bench compares it with the fire level of the whole
circuit on a forced VIN ramp at 0.5 V/s at the same corner. Two failures came first, both found
with `signoff sim` of a scratch configuration holding the model bench, at tt and at the
temperatures 0, 27 and 70 C that the bench sweeps.

- **Leakage counted as string current.** The first string run read the string current at the
  VIN source. At 70 C the RSEL switches' well leaks about 2.4 pA from VIN to the substrate beside
  the string, against a string current of about 22 pA at the fire, so every device's Vgs was
  fitted about 10% too high in current and the model's range L level at tt 70 C read 0.890 V
  against 0.946 V on the ramp (5.9% low). The string current is now read by a 0 V source between
  the stack's TAIL and the mirror diode, and the leakage is kept apart as a term of the idle
  current. The 70 C level then read 0.941 V.
- **Settled reference.** The first trip run stepped VIN to each level and let the latch settle
  for 1 s before the sense current rose. At 0 C the latch's VB then sits at 0.321 V, against
  0.329 V on the ramp of the whole circuit, where the reference still lags VIN, and the latch
  trips at about 33 pA instead of 42 pA. The model's range L level at tt 0 C read 1.238 V
  against 1.262 V (2.0% low). The trip run now ramps VIN at 0.5 V/s, as the cycle bench does, and
  starts the sense current so that the trip falls near each level. The 0 C level then read
  1.266 V (L) and 1.694 V against 1.676 V (H).

The latch's own current for the idle model comes from a separate run of the same deck in which VIN
steps from 0.8 to 1.6 V and holds each step for 1.5 s, because the current drawn on the ramp is
lower than the settled one (40 pA against 70 pA at 1.0 V, tt 27 C).

### Release comparator drawn tighter, first step

The drawn comparator's release comes late because its high-impedance nets carry wiring of the
same order as their devices. A probe copy of the comparator bench that times each node of the
release path after VIN crosses S (`signoff sim` through a scratch copy of the configuration with
the comparator's layout key, tt) put the delay in the front end: with the drawing of c5ebd57 RELB
flips 2.17 us after the crossing and DRV falls 0.35 us later, against 0.45 and 0.07 us on the
schematic. Y carried 29.8 fF of wiring, X1 12.0 fF, X2 17.1 fF and NM 14.8 fF, because the
devices on Y sat in four rows and every release net ran to a column left of the rows.

The release section now holds the devices on Y leftmost in two adjacent rows (the nMOS row and the
lvt row above it), with the bias devices in the rows after them. Tried on the drawing of c5ebd57,
before the ratioed devices became unit instances, Y's wiring fell to 22.9 fF while
X1, X2 and NM rose to 19 to 22 fF, and the extracted release delay in the comparator bench read
1.93 us at tt (from 2.52), 3.46 us at slow_cold and 1.34 us at fast_hot. The schematic itself
reads 0.90 us at slow_cold, so no drawing alone brings the drawn comparator under the 1 us row
there: the one-shot's bias current would have to rise as well, and with it the charge drawn in
each fire. The one-shot of the drawn comparator reads 209 us at slow_cold and 50 us at fast_hot
in the same runs, against 50 to 200 us. The whole circuit therefore keeps the comparator's
schematic, and the item stays on the pending list.

### Gate driver mirrors as unit instances

The gate driver's current mirrors were single instances with more fingers (MP1 10, MP2 and MP3 3,
MB 7 and MNR 16 fingers against unit devices MA and MD), so each side of a ratio took one mismatch
draw. They are now separate unit instances of the unit's own size. Each unit carries its own
drain and source area, as a drawing of separate devices would, so the junctions on PG, X and PB
grew. In the sign-off run of the change the gate's off current at fast_hot rose from 17.7 to
22.5 pA (0.91 pA tt, 0.42 pA slow_cold). Against the CI run of 9c1334a the forced closing swing
moved by up to 10% (14.3 to 23.4 us), the release overshoot by up to 12% (0.08 to 0.89% of the
fire level), and the largest ramp current in range H at tt from 0.57 to 0.69 nA. Every row other
than gate_off stayed where it was against its limit.
