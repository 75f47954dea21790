Design failures
===============

Each entry gives what failed, where it was seen, its cause and its fix.

Input latches closed after the hold time
----------------------------------------

A scratch run of the control and one decoder at ss_cold (1.08 V, -40 C)
showed the latch enable falling 0.47 ns after CLK, later than the 0.3 ns hold
time, so an input changing at the hold time could be captured. The enable came
from a minimum NAND driving a wide inverter and 80 fF of latch gates. The NAND
and its driver were widened, with the driver's NMOS as wide as its PMOS, which
brought the fall to 0.27 ns, and every latch input now passes through an
inverter pair that delays it by about 0.1 ns. The read and access benches
change every input 0.3 ns after each edge.

Precharge enable of the wrong polarity
--------------------------------------

The first control netlist drove PCHB from RPH through three inversions, which
would have left the precharge on during the read phase. It was found while the
netlist was read against the timing, before simulation, and the chain is now
two inverters.

Read bench too slow for CI
--------------------------

The first read bench ran with a 10 ps print step, which ngspice also takes as
its largest time step, and Gear at a relative tolerance of 1e-4. A 15 ns piece
of it took 2 minutes, so the 251 ns run would have taken over half an hour a
corner. With a 100 ps step and trapezoidal integration at 1e-3 the whole run
takes 12.5 CPU minutes at tt. Gear at 1e-3 stopped with a time step too small
in a bench driver during the supply ramp.

Sense bench probes that never reached their level
-------------------------------------------------

The first sense bench forced the bitline through a 2 um transmission gate
while the precharge was on, then let go at the same moment as the precharge.
The precharge held the bitline about 60 mV above the forced level, and the
probes never bracketed the trip point. The switch now opens about 0.25 ns
after the precharge lets go, which leaves it time to pull the bitline to the
level, and stays 2 um wide so that its junctions add little to the bitline. A control-section `option` line was also
lost at each `reset`, so the trapezoidal setting is a `.option` card.

Reference too slow to settle after a REFSEL step
------------------------------------------------

With a plain ladder, 1 pF of MOS decoupling and no help on the step, REF took
39.6 ns at tt and 45.4 ns at ss_cold to come within 1 mV of a new tap. The
time constant is about (4.65 kOhm tap + 0.7 kOhm switch) x (1.05 pF + 0.5 pF of
sampling capacitors), about 9 ns, and 180 mV to 1 mV takes 5.2 of them, while
the current and tap-impedance budgets leave the string only 6% of room. Two
step-boost capacitors from REF to buffered copies of the select lines now move
REF most of a tap at the select edge, and the string settles the last 8 mV.

Boost error over corners with MOS decoupling
--------------------------------------------

The MIM boost capacitors follow the capacitor corner and the MOS decoupling
followed the process corner, so the boost landed between -22 and +8 mV from
the tap. The decoupling is now cap_cmim too, 1.0 pF at bcs, and the boost
capacitors were retuned to 10.2 um.

Reference mux too resistive at VLO
----------------------------------

At 1.08 V the mux NMOS has 0.36 V of gate drive at VLO, so a 4 um PMOS alone
gave 2.8 kOhm at ss_cold. The PMOS is now 16 um, about 0.7 kOhm.

Settle measurement errors
-------------------------

Sampling REF on the PCHB edge picked up about 2 mV of gate feedthrough, and
stepping REFSEL at 40 ns started the fall from a reference still 8 mV low. The
bench samples 0.2 ns before the edge and starts its clock at 80 ns.

Operating point of the whole macro at ss_cold
---------------------------------------------

The read bench at ss_cold did not finish within signoff's 40 minutes. A piece
of it showed that ngspice spent minutes in the operating point before the
first time step, although every supply starts at 0 V, where the answer is all
nodes at zero. The read and access benches now start the transient with `uic`,
which takes that state directly: 8 ns of the macro at ss_cold then took 28 s.

Read energy over the limit
--------------------------

The read bench gave 3.88 pJ a read at tt with the first comparator and ladder,
and 4.47 pJ in the CI run with their present form, against a limit of 4 pJ.
Part of it came from the bench: the read address was inverted outside its
setup and hold window in the read-only cycles too, so the decoder's inputs
switched twice a cycle. Those cycles now change every input at most once, 0.3
ns after the edge, and the function phases keep the inverted stimulus. The
same run with the comparator's smaller decision latch and Q driver gave 3.78
pJ at tt (``signoff sim signoff/esswin.toml read --corner tt``). The write-idle
enable, which toggled its 16 loads in every cycle, now stays high through
reads.

Sense probes out of order under mismatch
----------------------------------------

In the CI run of the first cut, 17 of 40 samples at ss_cold gave probe
decisions out of order of the forced level, and three more failed in the
operating point of the ``.ic`` start. The bench forced the bitline through a
switch that fought the precharge and let go 0.16 ns before STROBE, so the
keeper's ramp and the sampled reference's coupling, not the forced level, set
the decision. The bench was rebuilt: it starts from a supply ramp, writes the
cells through their write port, holds each level from the end of the previous
read, reads levels 0.1 ns before STROBE and places every probe by the bitline
less the sampled reference.

Sense bench writes lost
-----------------------

The rebuilt sense bench first wrote all sixteen rows at once through the
bench's standard inverter pair, which the cells held at 0.27 V and 0.11 V
instead of the rails, so every row kept a 1. The write bitlines now have a
16 um bench driver.

Sense bench reference not settled
---------------------------------

From a supply ramp, REF reached only 0.67 V of its 0.81 V tap at 20 ns at
ss_cold, so the first reads compared against a moving reference. The first
edge is now at 80 ns, and the idle start is cheap to simulate.

Held bitline absorbed the kick
------------------------------

With the level switch held until STROBE, the bitline absorbed the decision's
kick while the floating sampled reference fell 200 mV in 0.1 ns, so the
comparator read 1 with the bitline 134 mV below the reference at ss_cold. The
switch is now released 0.15 ns before STROBE, from the strobe delay that a
first short run measures, and the bitline floats with its own kick as in a
read. A variable created in the control section after a ``tran`` was lost at
the next one, which left the release time empty; every such variable is now
created before the first run and assigned in the const plot.

Write-port margin with one state
--------------------------------

The butterfly measurement refused a pair that holds one state only, so a
write-port upset showed as a failed measurement rather than a negative
margin. A pair with one lobe gone now reports the negative side of the
smallest noise square that restores a second state, and a pair with no lobe
at all still fails.

Column lines offset from the cells
----------------------------------

The first drawn column had LVS opens on RBL and PCHB and Metal4 width and
space errors where the cells meet. Magic's ``getcell`` placed each cell by
its bounding-box corner, and the precharge's corner is at x = 0.2 um, so the
column lines were offset. Cells are now placed by their origin.

Rule errors in the first drawn cells
------------------------------------

The kit's deck found NWell enclosing the N tie by 0.13 um against 0.24 um
(NW.e), drain and source pads under the Metal1 minimum area (M1.d), a gate
via pad too near a drain contact on the 0.15 um devices (M1.b) and Metal3
tracks with one drop under the minimum area (M3.d). The well now extends
0.3 um around every tie, the pads are at least 0.26 um wide, the gate via
sits below the generator's contact and every track has a minimum length.

Extracted column missed reads
-----------------------------

The first extracted column read a 1 wrongly at tt and ss_cold. RBL carried
110 fF of wiring and x1 and x2 55 to 66 fF, with 7 fF between them, because
RBL ran through the whole comparator and the tracks sat at minimum space. The
input pair moved to the top row, RBL stops at its own track, joins sit near
their drops, critical nets have a spare track beside them and the shields are
2 um from RBL. RBL outside the comparator is now 31.5 fF and x1 and x2 about
15 fF. WBLB also coupled 6.9 fF into RBL through neighbouring tracks in each
bitcell; the track order now leaves about 0.4 fF.

Capacitance bench on a latched-low bitline
------------------------------------------

The small-signal capacitance bench found RBL at 0.18 V in its operating
point, because the keeper's half latch settled low despite ``.nodeset``. Each
probed node is now held at VDD through a kit resistor, whose own capacitance
a lone copy of it gives.

Sampling capacitor short of the extracted bitline
-------------------------------------------------

On the extracted column the sampled reference carried 28.3 fF against 31.5 fF
of bitline outside the comparator (-10% at tt), so the kick was no longer
common mode. The trim gate's length went from 0.58 um to 0.85 um, which gives
+0.4 to +1.0% over the three corners of the column's configuration. The
comparator benches, which use the schematic comparator without its wiring,
give their bitline the schematic sampled reference's 22.3 fF.

Decision latch slow once extracted
----------------------------------

On the extracted column at ss_cold the latch takes about 1.2 ns to resolve a
read of 0 and STROBE to Q is 1.69 ns, against 0.81 ns for the schematic
comparator, because every comparator net carries 12 to 16 fF of wiring. The
access time still meets its limit, but the regeneration budget of the plan
(0.25 ns for the decision) is not met on the layout. It is open.

Reference slowed by the extracted steering
------------------------------------------

With the extracted comparator in the window bench at ss_cold, REF was still
29 mV below VLO 30 ns after a preset and took about 80 ns to recover, where
the schematic comparator's REF recovered within a few ns. The hysteresis
steering's NOR gates swing from REF, and their extracted wiring adds load and
couples each preset's edge into REF. The comparator benches were left on the
schematic comparator; the steering's supply is open.

Comparator repairs
------------------

An NMOS clamp at VDD - Vt on the tail node still let the sampled reference
fall 29 mV at ss_cold through subthreshold current, so a PMOS now precharges
the tail node. That precharge doubled the kick's sensitivity to capacitor
mismatch, to about 10 mV per fF, and the gate-only sampling capacitor then
moved the sense offset from -7.4 mV at ss_cold to +8.2 mV at ff_hot; junction
and gate together track the bitline. At l = 0.13 um the latch NMOS was slower
than at 0.2 um (1.10 against 0.70 ns at ss_cold), because its threshold sits
near VDD/2 when cold. A NOR3 decision latch with three stacked pull-ups made
Q fall 1.02 ns after STROBE at ss_cold; a NOR2 latch with a preset pull-down
and a Q inverter from ``state`` gives 0.81 ns. With the strobe device setting
the hysteresis current alone, hysteresis was 34 mV at VLO at ss_cold; equal
lengths on the pair bring it to 29 mV.

Test-mode bench errors
----------------------

A 2 um level switch lifted the bitline 24 mV as it opened, so the sweeps no
longer started 40 mV out, and the switches are back to 0.5 um. Sampling the
test pins at STROBE caught PVAL changing 0.3 ns after that read's edge, so
they are sampled at the clock edge. REF moved +33 mV at a read's strobe when
TM and REFSEL changed in that cycle, so an idle cycle now precedes each wait.
A preset flips the 16 hold gates, which charge from REF, and left REF 8 mV
low at the next read, so reads follow a preset by 30 ns, as the sequencer's
wait does. The window bench stopped with too small a time step in the clock
driver during a 1 ns supply ramp in 2 of 40 samples at ss_cold; the supplies
now ramp over 3 ns, and a rerun of those two samples' decks with it ran through.

Window result lost to latch mismatch
------------------------------------

In the window bench under mismatch at ss_cold, sample 24 gave 63 of 64. Its
column 0 read 0 at VHI + 50 mV after a preset to 0, and x1 and x2 stayed
within a few mV of each other for 0.3 ns. A level sweep on that sample put the
column's trip point between 41 and 61 mV above VHI in test mode, against 14
mV without mismatch, while in sense mode it lay between 0 and 20 mV. The
drawn threshold shifts of that comparator showed the latch nmos 16.9 mV apart
and the input pair 6.1 mV apart, both against a 1. Gate offsets on a
comparator without mismatch gave the input pair a weight of 1.2 and the latch
nmos 0.6 in sense mode and 0.8 at VHI, and cancelling only the latch pair's
draw brought the trip point below 31 mV. The latch nmos went from 2.4/0.2 um
to 3.6/0.3 um. At 4.8/0.4 um the trip point also fell below 40 mV, but the
decision at 2 mV took 0.91 ns at ss_cold and the history grew to 2.0 mV; at
4.8/0.2 um it stayed above 40 mV. A smaller tail device moved the trip point
as far but raised the hysteresis to 29 mV.

Window bench stopped in its supply ramp
---------------------------------------

With trapezoidal steps the window bench stopped with too small a time step
in the clock driver during the supply ramp in 1 or 2 of 40 samples at ss_cold
(samples 6, 37, then 7 and 19 as the netlist changed). A 1 TOhm shunt on
every node carried sample 6 through but not samples 7 and 19. Gear at a
relative tolerance of 1e-3 ran those, at about a tenth more time, but stopped
in the same driver in sample 22. The bench now drives CLK and its inverse from
ideal sources, and keeps Gear at 1e-3.

Sense levels missed their targets
---------------------------------

The level switch opens 0.15 ns before STROBE, and its release and the keeper
moved the floating bitline 4 to 6 mV from its source by the time levels are
read. The bench now measures that error 0.1 ns before STROBE on the coarse
probes within 24 mV of the trip estimate and lowers the fine sweep's source by
their mean, so the fine levels land within 0.3 mV of their targets at
ss_cold. The coarse sweep, which only brackets the trip point, keeps its 5 mV
error, and both are printed.

Comparator layout redrawn for read energy
-----------------------------------------

The first drawn comparator was 4038 um2 with 254 fF of wiring, 12 to 22 fF
on every net that switches in a read, and the macro took 6.76 pJ a read at
tt. It was redrawn with multi-finger devices on shared diffusion, rows
grouped by net and nets on one side of a row sharing tracks: 1911 um2 and 200
fF, and 6.02 pJ at tt. Several steps failed on the way. The generator's width
is per finger, so multi-finger devices first came out twice as wide (LVS).
Gate Metal1 drawn on single-finger devices broke M1.b. Overlapping PMOS wells
broke M1.b and changed the bitcell and precharge, which share the placement
code, so they were dropped. A Metal4 join placed outside a shared track's span
stretched that track into another net's segment (LVS), so joins are placed
before the tracks are packed. A supply step-up drawn with reversed corners
left the substrate untied. Flipped devices with shared channels between rows,
a placement annealed on an estimate of wire length and other track spacings
all gave 202 to 240 fF. The row-and-track drawing stops near 200 fF; a
hand-drawn comparator with local Metal1 and Metal2 wiring is needed to reach
the 100 fF at which the layout adds less than 1 pJ.

Sampled reference pulled by the sampling switch's wiring
--------------------------------------------------------

On the first drawn column the sampled reference sat 27 to 32 mV below REF at
STROBE. Its track coupled 1.33 fF to pch, which falls as the switch opens,
with nothing from PCHB to balance it, and 0.84 fF to RBL. On the redrawn
comparator pch and PCHB couple 0.90 and 0.81 fF, a VSS track shields it from
RBL, and it sits within 1.3 to 1.9 mV of REF at ss_cold and 1.4 to 4.5 mV at
tt. The trim gate went from 0.85 um to 1.0 um.

Precharge on when the read wordline rose
----------------------------------------

A copy of the access bench with more nodes saved showed PCHB reaching 90% of
its swing 0.05 to 0.10 ns after the read wordline's 10% point at every
corner, so the precharge fought the first part of each read. PCHB came two
inverters after RPH, with an 8 um PMOS driving 0.5 pF of drawn columns. PCHB
is now one NAND stage from the read phase with a 12 um PMOS, and is held high
until the read replica falls. It leads the wordline by 0.06 to 0.16 ns.

Latches reopened before the write wordline fell
-----------------------------------------------

In the whole macro at tt LATCH rose at 3.05 ns while the write wordline fell
through half its swing at 3.12 ns, and in the access bench the margin to the
wordline's 10% point was 0.03 to 0.08 ns. One replica, started from the clock,
stood for both wordlines, and its phase inverter drove one NOR where the
decoder's drives sixteen. A read replica started from RPH and a write replica
started from WPH, each a quarter-size copy of a decoder row with a quarter of
its wordline's load, now time the strobe and the latches. The latches reopen
0.25 to 0.49 ns after the write wordline's 10% point, and the write replica is
quiet in cycles with no write.

Control energy held by its loads
--------------------------------

Split by net on the drawn column at tt, the control took 2.30 pJ a read, of
which the STROBE, PCHB and LATCH output stages took 1.65 pJ. Resizing and the
two replicas brought it to 2.13 pJ. Each drawn column carries about 25 fF of
wiring on PCHB and 17 fF on STROBE in its first layout, and each comparator 11
fF of gates on STROBE, so the rest must come out of those loads. A strobe
driver skewed for a fast rise made its fall slower and spread the sense trip
points under mismatch (36.9 mV sigma over 8 samples at ss_cold, against 8.4
mV), so its fall path kept its sizes.

Access bench light on the control's nets
----------------------------------------

The access bench stood for the other 13 columns with 40 fF on PCHB and 80 fF
on STROBE, against about 22 and 31 fF for each drawn column, and carried 3 of
the 16 write drivers on WPH. PCHB's midpoint came 0.08 ns earlier than in the
whole macro. The loads now follow the extraction and the other drivers' gates.

Comparator drawn in shared channels
-----------------------------------

A third drawing of the comparator placed its devices in five rows chosen by
hand, with one channel between two rows holding the drains of the row below
and the gates of the row above. It passed DRC and LVS at 1797 um2, but kept
198 fF of wiring, 10 to 13 fF on the core nets, and gave 6.13 pJ a read at tt.
The generator cells make each row about 27 um wide, so every track spans 10 to
25 um, and the interleaved pair and latch couple their own nets (x1 to x2 3.9
fF). With the input pair at the bottom, RBL ran the full height of the cell
and the sampled reference sat 6.3 mV off REF at ss_cold. The drawing was not
kept. A comparator whose tail, pair and latch are stacked in columns, with d1
and d2 on short vertical straps, is what remains to be tried.

Benches without a figure after the latch and control changes
--------------------------------------------------------------

The CI run of commit d66e0b9, the first with the larger latch nmos and the
rebuilt control together, gave no figure in three places. None of the three
came from the control; each had its own cause.

* Sense, samples 14 and 26 of 40 at ss_cold: no probe of either sweep read the
  other value. The coarse sweep ran from 154 mV below the sampled reference to
  21 mV above it, set when the trip point sat well below it. Over the other 38
  samples the trip point lay from 21 mV below to 30 mV above, and in these two
  it lay 38 and 41 mV above (the same decks rerun with the wider sweep). The
  coarse sweep now runs from 100 mV below VSENSE to 76 mV above it.
* Hysteresis at ff_hot: the sense sweep from 0 never left 0 by 14 mV above
  REF. The trim gate of the sampling capacitor went from 0.85 to 1.0 um for
  the redrawn comparator, which added 2.1 fF to the schematic sampled
  reference, and the hysteresis and window benches still gave their bitlines
  the old 22.3 fF. The kick was no longer common mode: every trip point stood
  9 to 12 mV above its place at four corners and 17 mV at ff_hot. The column
  capacitance bench on the schematic gives 24.2 to 24.5 fF over its three
  corners, and both benches now load their bitlines with 24.4 fF. The sense
  offset at ff_hot went from beyond 14 mV to 0.7 mV, and at tt to -1.9 mV
  (signoff sim, hysteresis at ff_hot and tt). The same error had made the
  window bench under mismatch at ff_hot give 63 in 2 of 35 samples, outside
  the specification's rows; with the bitlines matched it gives 64 in all 40
  samples at ff_hot, worst margins 22.0 to 25.8 mV (signoff sim, window at
  ff_hot with 40 samples).
* Settle at ss_cold: REF moved 0.34 mV over the last four samples of the 60 ns
  step to VLO, over the bench's 0.25 mV, so its final value was not known.
  Its last tail there has a time constant of about 13 ns (the string's
  resistance at the VLO tap with the decoupling and sampling capacitors), and
  the run of commit 27e4ab1 had met the same test with 0.25 mV. The bench now
  holds each tap for 100 ns; settle at ss_cold is 35.1 ns (signoff sim, settle
  at ss_cold), within the 40 ns limit and under the sequencer's 60 ns wait.

Drawn comparator simulated from its schematic
---------------------------------------------

The configuration gave a layout key to the column alone, so the hysteresis,
window and settle benches, which instantiate the comparator directly, ran on
its schematic. With the drawn comparator of commit edc589a given its own
layout key and the benches' bitlines raised to its 31.8 fF sampled
reference, both benches gave no figure at ss_cold (signoff sim, hysteresis
and window at ss_cold). The window bench stopped at column 12, whose level
stood 28.9 mV from REF instead of 50 mV: REF was 20.4 mV below VLO at the
first lower read and 27.5 mV below it at worst after the preset. The
hysteresis bench stopped in the sense sweep from 1, whose decisions did not
run one way. The hold gates of the steering NORs swung from REF and carried
13 to 15 fF of drawn wiring each, so every preset took its charge from REF
through the sixteen comparators. Every drawn cell now has its layout key, the
hold gates swing to REFS, a copy of the selected tap from its own string in
the ladder, and the comparator is redrawn compact.

Sampling capacitor sized on a schematic column
----------------------------------------------

A column whose comparator had no drawing yet was simulated as its schematic,
and signoff then simulated its bitcells and precharge as schematics too, so
the column capacitance bench gave 10.1 fF on RBL outside the comparator, with
no wire. The sampling capacitor was cut to match (10.2 fF), and the hysteresis
bench, its bitline at 10.3 fF, found the sense-mode trip point 13 mV below
REF at tt: on about 10 fF the decision's kick takes RBL and the sampled
reference from 0.90 V down to 0.45 V, so 0.1 fF of mismatch is several mV
(signoff sim, column_cap and hysteresis at tt). On the drawn column RBL
carries 21.0 fF outside the comparator (column_cap at tt on the extracted
column), and the sampling capacitor is sized for that, with the bench loads
set to the same figure.

Drawn comparator with unequal d1 and d2
---------------------------------------

The first compact comparator drawing put the PCHB lane and the VSS trunk
beside d2 and the two hold lanes beside d1, and ran the pair's d2 strap short
beside d1's long one. d2 carried 6.9 fF of wiring against 5.4 fF on d1, and
the hysteresis bench on the extracted comparator found the sense-mode trip
point 13.3 mV below REF at tt, with the window thresholds shifted alike
(signoff sim, hysteresis at tt). Shields now run beside d1 as the PCHB lane
and the trunk run beside d2, and the pair's d1 and d2 straps are equal and lie
on either side of common, and RBL reaches its gate bar at the cell's edge, away
from d1. d1 and d2 carry 6.9 and 7.3 fF, and with the sampling gate trimmed to
0.5 fF under the bitline the sense-mode offset is -1.2 mV at tt, 0.6 mV at
ss_cold and -3.3 mV at ff_hot, the residual kick 0.5 to 3.1 mV (signoff sim,
hysteresis at each of the three corners).

Planted write-port fault on the drawn bitcell
---------------------------------------------

Once the bitcell was drawn and simulated from its extraction, the planted
fault that widened an access device in the schematic alone no longer reached
any bench. Drawn faults that fit the cell do not upset it: the right
pull-down at 0.15 um left a write-port margin of 177 mV, and on the schematic
an access device of 1 um against that pull-down still left 58 mV (signoff
sim, hold at tt). The planted fault now ties the right pull-down's gate to
VDD in both the drawing and the netlist, which leaves the cell one state and
a write-port margin of -384 mV.

Sense bench timing after the power-up wait
------------------------------------------

When the first read of every bench moved to 260 ns for the ladder's power-up
wait, the sense bench's level switch and probe levels kept their old times, so
the switch forced the bitline during the reads of 1 and 0 and 34 of 40
samples at ss_cold gave no figure (a CI run of 87c5b41, stopped there). Both
now follow the first edge; the nominal sample at ss_cold gives a margin of
325 mV (signoff sim, sense at ss_cold).

Slow decision latch at VLO at ss_cold
-------------------------------------

On the extracted comparator the window bench gave 48 of 64 at ss_cold: after
a preset of 1, the reads 55 mV below VLO gave the right bit but Q fell 1.65 ns
after STROBE, after the bench reads it at 1.5 ns (signoff sim, window at
ss_cold, nominal sample). At VLO the input pair has little gate drive and x2
falls slowly, so the set and rst inverters, with equal 0.3 um devices, rose
0.45 ns after x2 crossed half the supply, and state fell 0.3 ns later through
a 0.3 um pull-down. The inverters' pmos is now twice the nmos, so they trip
earlier on the falling x node, and the latch's set and rst pull-downs are
0.6 um. One comparator with its extracted wiring, deciding 55 mV below VLO at
ss_cold, gives Q 1.29 ns after STROBE (1.57 before; an ngspice run of the
extracted comparator alone with ideal STROBE and references, not one of the
project's benches), and the window bench
gives 64 of 64 at ss_cold (signoff sim, window at ss_cold, nominal sample).

REF low at the window reads
---------------------------

REF sat 5.4 to 8.2 mV below its tap at the window reads. Two causes, found on
the REF trace of the window bench at ss_cold: the test string's header and
foot add 90 and 80 ohm to its ends, which left VHI 3.1 mV and VLO 1.7 mV low
with no load; and each clock edge pulled REF a further 3.8 mV down, because
the local pch wire, which falls as PCHB rises, ran on Metal3 0.3 um beside
REF's Metal3 (0.59 fF a comparator, against 0.21 fF from PCHB, which rises).
The string's end segments are now shorter by the header's and foot's
resistance (taps within -0.4 to +1.2 mV of VDD/12 steps over the corners,
operating point of the ladder alone), and pch crosses on Metal4 (0.28 fF to
REF against 0.34 fF from PCHB). REF is then 0.10 to 0.12 mV below its tap at
the eight window reads at ss_cold and 1.2 to 1.5 mV above it at ff_hot
(signoff sim, window at each corner, nominal sample).

Read energy: control drivers and write-side latches
---------------------------------------------------

Two attempts at the read energy on the compact column were measured and not
kept (signoff sim, read at tt, on the tree of commit f0314bd with the change
applied; 4.717 pJ without it). Halving the rising drivers of PCHB and STROBE
to the compact column's 0.22 pF gave 4.670 pJ, but the slower STROBE edge
moved the sense trip point 84 mV toward the read-1 level and cut the nominal
sense margin at ss_cold from 322.5 to 238.7 mV (signoff sim, sense at
ss_cold). Opening the write decoder's and write drivers' latches only while
the WE pin is high gave 4.543 pJ at tt, with every bit read, but at ss_cold
the latches opened too late before the edge to take the data: 264 of 512
bits (signoff sim, read at ss_cold).

Sense and access benches with the first drawing's loads
-------------------------------------------------------

The sense bench loaded PCHB and STROBE with 70 and 110 fF for the other 15
columns, and the access bench with 290 and 400 fF for 13 more, figures left
from the first drawing. One extracted compact column takes 12.4 fF on PCHB and
13.2 fF on STROBE (charge into each pin on a full swing at tt), so the sense
bench drove STROBE faster than the macro does, and its trip point depends on
that edge (the halved STROBE driver above moved it 84 mV). With 216 and 228 fF
the sense margin at ss_cold over 40 samples is 208.0 mV at mean - 3 sigma
(242.0 mV before), and every sample gives a figure; the access bench gives
2.35 ns at ss_cold (signoff sim, sense and access at ss_cold).

Window bench driver stopped in the supply ramp
----------------------------------------------

In the window bench under mismatch at ss_cold, one sample of 40 stopped at
2 ns with too small a time step on the RE net, whose bench driver ramps up
with the supply, so window_mismatch had no value (signoff sim, window at
ss_cold). The bench's clock had met the same stop before and comes from an
ideal source; RE now does too. The sample, rerun with an ideal RE, gives 64,
and the CI runs of 112b29d and a7bd20a give 64 in all 40 samples.
