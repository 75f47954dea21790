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
