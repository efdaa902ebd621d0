.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===========================
meadow-tally design notes
===========================

Each entry is a failure met while the first two transistor-level cuts were built, with its cause and its fix. Figures
come from schematic runs of the named bench at the named corner, made with signoff sim while the block was
designed, unless an entry names the CI run of the README (section 5).

1 Front end
===========

1.1 Floating switched-capacitor nodes
   Cause: with every phase low, the top plates and bootstrap capacitors have no DC path, and the transient
   operating point failed at ss. Fix: ``rshunt=1e12`` in the simulator options (1 pA/V, far below any signal
   current).

1.2 Comparator kickback into the input
   Cause: the StrongARM tail kick pulled INP about 240 mV down but the ladder taps much less, so the comparators
   decided on the references alone. Fix: 20 kOhm and 80 fF in front of every comparator gate.

1.3 Ladder recovery
   Cause: taps moved 40 mV after each decision and had not recovered within 50 ns with 4 kOhm segments. Fix:
   216 Ohm segments (about 29 uA through the ladder).

1.4 Ladder power-down switch
   Cause: a PMOS switch at VREFP had little gate drive and body effect (about 0.7 kOhm), losing 6 % of the span
   and shifting taps by 9 mV. Fix: one 40 um NMOS switch at the VREFN end.

1.5 SR latch hysteresis
   Cause: a NAND latch driven directly by the StrongARM outputs loaded them according to its held state, about
   8 mV of hysteresis. Fix: equal inverters and a NOR latch.

1.6 One-sided dither
   Cause: moving only the positive reference by d shifts the reference pair's common mode by d/2, and the outer
   thresholds were about 20 mV off. Fix: both references move by d/2 in opposite directions, which needs 6.25 mV
   segments (a 64-segment ladder) and a second tap mux a comparator.

1.7 Latch at mid-rail under PD
   Cause: the NOR latch sat balanced at VDD/2 in the operating point and drew 130 uA a comparator under PD. Fix:
   PD clears Q.

1.8 Floating resistor body
   Cause: rppd with ``body=sub!`` left a floating net inside the subcircuit and a singular matrix. Fix: body tied
   to VSS (ladder and bias).

1.9 Operating point of the front-end bench at ss
   Cause: with the real clock generator and integrator in the bench, the operating point at ss_1v08_m40c failed
   with every node at NaN. Fix: the bench ramps VDD and PD up from 0 V over 2 ns, so the operating point is taken
   with everything off.

1.10 DAC weight read through a drifting integrator
   Cause: after CIRST falls each transfer drifted by 0.4 % (tt) to 0.9 % (ss) over the test cycles, which read as
   a 0.19 % DAC2-to-DAC1 weight error at ss. Fix: a null cycle (one DAC1 unit up, one DAC2 unit down) measures the
   difference directly.

1.11 Comparator offset, open
   Cause: 8u/0.25u input devices and 2u/0.13u latch devices gave 7.7 mV offset sigma over 32 comparators at tt.
   Even at four times their area, the latch devices referred to the input gave about 3.5 mV, because the input
   pair has little gain before the latch takes over. Fix, partial: input devices 12u/0.3u and latch devices
   8u/0.3u. Over ten seeds the sigma is 5.8 mV, of which the 5 mV grid of the bench adds about 1.4 mV.

1.12 Kickback of larger input pairs, open
   Cause: with 16u/0.4u input devices the outer thresholds moved outwards by up to 10.7 mV at tt, more at ladder
   taps of higher impedance. Neither 20 kOhm with 160 fF nor 40 kOhm with 240 fF in front of the gates changed
   it. Before a decision the gate nodes differed from the pin and tap levels by 5 to 8 mV, a residue of the tail
   kick. Fix, partial: 3.6 um2 input devices and 160 fF filters, 6.8 mV worst (the first-cut comparator gives
   2.9 mV in the same bench).

1.13 Comparator current under PD
   Cause: a single tail leaks through the input pairs and the X-node resets while CLK is low. A 12u tail would leak
   about 150 nA a comparator at ff_1v32_125c, and the dither decoder draws 90 nA. Two tail devices in series (35 nA
   a comparator), the PD series device of the SR latch removed and its QB side at half width left the flash at 0.74
   uA at ff, of which the SR latches took 0.24 uA and the decoder 0.09 uA. Fix: the SR latches and the dither
   decoder sit on VDDL, whose 16u/0.3u PMOS header in the flash level is off under PD, with 8.1 pF of decap. M25
   holds Q low from PD itself, so THERM stays defined while VDDL is off. The ladder's PD inverter has L = 0.5 um
   (1.4 nA against 15 nA). The flash then draws 0.42 uA at ff (idle bench). The StrongARM stages and their output
   inverters stay on VDD (1.16), and their stacked tails (0.25 uA) and inverters (0.12 uA) are most of what is
   left. The flash bench's own PD figure (0.57 uA at ff, with its clock driver and loads) is taken 0.4 us after PD
   rises, while the decap still feeds the leakage of VDDL's gates, so it reads low. The idle bench, which starts
   under PD, gives the steady state.

1.14 Threshold window of the flash bench
   Cause: steps of 3 mV over +/-4.5 mV cannot hold thresholds under mismatch, and a window of +/-12 mV still
   failed on seed 2. Fix: nine steps of 5 mV over +/-20 mV, with threshold 0 swept downwards and threshold 6
   upwards. The bench then needs about 7 CPU-min at tt.

1.15 Comparator for offset, kickback and PD current, not taken
   Attempt: 20u/0.5u input devices and a single 0.5u/0.13u tail, 40 fF from S and from R to each of the four
   gates to cancel the reset kick (a clock-driven cancellation had kicked the gates by 95 mV through the slow
   tail), 40 fF on OM and OP so that the latch regenerates with 150 to 480 ps instead of 63 ps, and the dither
   decoder and NOR latches on a rail that an 8u/0.5u PMOS header in the ladder cell opens under PD, with Q held
   low. On the flash bench this gave an offset sigma of 4.45 mV over ten seeds at tt (5.8 mV before), a worst
   threshold error of 3.3 / 1.9 / 3.5 mV at tt / ss / ff on its 5 mV grid (8.3 mV before at tt), 0.13 uA under
   PD at ff (0.75 uA before) and 326 MOS. Cause for not taking it: the decision at 12.5 mV overdrive then takes
   4.7 / 7.3 / 3.9 ns, so THERM settles 1 to 4 ns after PHI2 rises and DAC1 switches late in the transfer phase
   while DAC2 does not. Kickback at ff also stays near 5 mV, because the reset kick grows with VCM - Vt and the
   S/R cancellation only with VDD. Without the 40 fF on OM and OP the decision still took 4.2 / 6.3 ns at tt /
   ss (flash bench), so the narrow tail sets it. The next attempt keeps the cancellation and the PD header with
   a tail and latch fast enough to settle THERM before PHI2.

1.16 Output inverters on the switched rail
   Cause: with the inverters M21 to M24 on VDDL as well (8u header, 2.7 pF), their crowbar current while OM and OP
   fall together drooped the rail by 12 mV at every decision (a deck of the four delay cycles alone), and the
   decision at 12.5 mV overdrive took 1.0407 ns at ss_1v08_m40c against 1.0293 ns (flash bench). Fix: the inverters
   stay on VDD. The flash bench then reads 0.57262 / 1.0282 / 0.41981 ns at tt / ss / ff against 0.57263 / 1.0293 /
   0.41978 ns before, with the same thresholds and offsets. The 0.03 ps at ff lies in the falling edges of THERM,
   where the latch's pull-up sits on VDDL. In the short deck, headers of 32u and 64u left it at 0.04 and 0.05 ps,
   and 2.7 pF of decap raised it to 0.08 ps.

1.17 DAC switch drivers under PD
   Cause: the device sums of 4.12 put 0.72 uA of the 2.42 uA at ff_1v32_125c in the front end, 0.6 uA of it in the
   15 DAC units' drivers. Under PD each leaves PMOS pull-ups of 0.5 to 1 um at L = 0.13 um off with VDD across them
   (the pull-ups of GNP and GNN, which are low, and MB5 above the internal node PB), at 8 to 15 nA each. Fix: the
   pull-ups of GNP and GNN (MB4, MB5, MC3, MC4) take their sources from VDDS, the switched rail, with their wells
   on VDD. Under PD their NMOS pull-downs, driven by the always-on phase drivers, hold GNP and GNN low, so the NMOS
   switches stay open. GPP and GPN must be high to hold the PMOS switches open, so their drivers stay on VDD. The
   front end draws 0.25 uA at ff (idle bench). The frontend bench, which takes VDDS from VDD, reads the same
   figures as before at the three corners. The real rail was exercised only by a scratch run of 14 cycles of the
   whole modulator at tt, from PD high at +half scale, with the deck that scripts/dc_bench.py writes: the flash
   code alternated between 5 and 6 from the first cycle, and the output averaged 4.2 LSB over the last ten cycles
   (4 expected). The dc runs themselves were not run.

2 Integrator
============

2.1 Weak input pair
   Cause: a 30u/1.2u PMOS pair gave a gm/Id of only 8.5. Fix: 64u/0.5u, later 128u/0.5u for flicker noise.

2.2 Cascode bias headroom
   Cause: a single-diode VCP and VCN let the PMOS cascodes fall into triode and, at ff and 125 C, the fold node rise
   from 0.38 to 0.51 V, pushing the input pair near triode. Fix: cascode replica on a triode device for both.

2.3 Sink gate capacitance at wake
   Cause: 67u/6u sinks fed by a 10 uA replica put about 6 pF on their gates, so the fold node sat at 1.19 V when
   CIRST fell. Fix: 44.8u/4u sinks and a 20 uA replica.

2.4 Sinks that do not track the tail
   Cause: a 170 uA tail with unchanged sinks made the CMFB starve the cascode branch (80 to 100 mV common-mode
   error). Fix: sinks scaled with the tail.

2.5 Input pair in triode at ff
   Cause: raising VCN for sink headroom pushed the pair, whose inputs sit at VCMI, into triode at ff, and the gain
   fell to 43 dB. Fix: reverted.

2.6 CMFB replica error
   Cause: a mismatch between sink replica and sinks gave +34 mV of output common-mode error. Fix: replica sizes
   trimmed (MDN 7.3u, MDR 9.5u/2u).

2.7 Slow common-mode loop after larger sources
   Cause: quadrupling the source gate area shrank the CMFB divider ratio. Fix: CMFB capacitors doubled to two
   units each.

2.8 Wake switches at mid-rail
   Cause: PD pulled the CMFB control node to VDD, so the output common mode started near 0.1 V after wake, and a
   minimum-size gate to CMREF barely conducted at ss and -40 C (-330 mV error). Fix: CMC held at CMREF and the
   outputs at VCM while CIRST is high, through 8u/8u transmission gates. The error one cycle after release is
   still 20 mV at ss_1v08_m40c (integrator_wake bench).

2.9 Phase margin in phi1
   Cause: the larger input pair cut the phi1 margin and the phi2 bandwidth. Fix: 20 fF across the outputs and
   smaller sinks.

2.10 Gain and headroom tied to a spreading bias
   Cause: the beta multiplier gave 7.4 to 19.5 uA over corners, and at ff the OTA cascode had 0.15 V against a
   Vdsat of 0.24 V (39.8 dB on the bias cell). Fix: the bias core sets I = Vgs/R. The threshold drift of the Vgs
   device (1u/1u at 5 uA) cancels the rppd corner spread, so the NB copy is 10.1 to 11.1 uA and VCMI 0.29 to
   0.30 V at the three corners. The OTA keeps its sizes.

2.11 DC gain short of the 60 dB target, open
   Cause: with 0.54 to 0.66 V below the outputs, the NMOS cascode reaches a gm/gds of about 20 and the fold node
   sees 24 to 30 kOhm. The sink sits near the edge of saturation and the pair has L = 0.5 um. Longer cascodes,
   wider sinks, a longer pair and an rppd-set fold node each moved the gain by under 1.5 dB, or broke ss or the
   settling time. The gain is 52.4 to 57.8 dB (the row's 46 dB is met); gain boosting of the NMOS cascodes is not
   built.

2.12 Operating point of the OTA benches at ss
   Cause: with the bias cell and V-to-I in the bench, the operating points taken in turn during the CMFB
   bisection fell back to a transient operating point at ss_1v08_m40c, and one run went past 10 minutes. Fix: DC
   sweeps of the control voltage (and of the input in the offset bench), narrowed three times, with ``reset``
   before the final operating point.

2.13 VCM hold under PD
   Cause: the hold of the outputs at VCM drew 0.59 uA at ff through the OTA's NMOS legs. Releasing it under PD
   made the outputs rise from 0 V at wake and push about 2 pC through Ci into VCMI, which stayed about 0.17 V high
   for over 100 ns. Fix: the hold stays on, and a 40u/0.13u footer (gate PDB) under every NMOS leg of the OTA cuts
   the path, leaving 46 nA.

2.14 VCMI and common mode at wake, open
   Cause: VCMI charges Ci, Cs and DAC2 (about 15 pF) from a 10 uA follower, and it is 15 to 47 mV low when CIRST
   falls after 125 ns. The NB copy also runs 7 to 16 % above the PB copy, while the CMREF replica was trimmed for
   equal currents. One cycle after release the output common mode is off by 18 to 85 mV (integrator_wake).

3 VCO core and bias
===================

3.1 Concave ring characteristic
   Cause: the current-fed ring's frequency goes as about I^0.6, so a linear degenerated pair alone gave 3.8 to
   5.8 % nonlinearity. Fix: a 1:4 pair in weak inversion takes most of the slope, and its exponential lower half
   cancels the ring's curvature (0.50 % at tt_1v20_27c in a run of the vco deck without the sampler). Its slope
   goes as 1/T, which leaves Kv at +34 % at ss_1v08_m40c and -32 % at ff_1v32_125c in the same runs. With the
   sampler as load (CI run) the VCO stops below about -40 mV at tt, and the nonlinearity is 7.18 %; this is open.

3.2 Ceiling that did not stop the ring
   Cause: the first ceiling subtracted its excess at the ring supply with an NMOS that left saturation at low
   ring voltage (1.2 MHz at -75 mV). Fix: min() formed in mirrors, ring supply fed from one PMOS.

3.3 Mirror error in the beta multiplier
   Cause: channel-length modulation put the PB copy 21 % low. Fix: long-L core mirror and a separate PB diode
   branch.

3.4 Newton stall at a sampler edge
   Cause: the VCO with the sampler as load stopped with 'timestep too small' at node vdd, at reltol 1e-4 after
   0.5 to 0.8 us. With ngspice's debug output the stop is a Newton iterate that has become NaN after running
   away (rppd models report voltages beyond their limit first), and every retry starts again from it. It needs
   the sampler on a soft supply, and it falls at a VCO phase edge on a 1 ns step. rshunt, cshunt, gmin, itl4,
   maxord, a 1 nF capacitor on vdd, KLU or not, and keepers on the restorer's floating node did not cure it.
   Fix, partial: reltol 1e-3, VDD behind 0.1 Ohm and a largest step of 0.25 ns in the vco and wake benches, at
   about twice the CPU time a cycle. In the CI run the wake bench then runs at the three corners and the vco bench
   at tt and ff; the vco bench at ss still stops at 0.38 us, and the whole-modulator run stops too (section 4.6).

3.5 Junctions driven forward, open
   Seen while chasing 3.4, none of them its cure: in vco_stage the restorer node X goes 0.25 V below VSS at every
   flip at tt, because it floats once OP falls while T drops about 0.6 V; in the bias cell node SU reaches
   -0.43 V when PD falls, kicked through the gates of MP3 and MN5. Both are open.

3.6 Start-up current and negative kick
   Cause: MP3 kept 0.28 to 1.06 uA flowing through MN3, and SU went to -0.49 V when PD fell. Fix: a latch (MPR
   sensing the core against the weak keeper MNR, inverter fed from PDB) drives the injection device MN4. It draws
   only leakage once the core runs, MN5 holds SU at VSS under PD, and SU stays above -2.3 mV in the startup runs.

3.7 Bias leakage under PD
   Cause: the core mirror copied leakage three- and fivefold, and NMOS devices with VDD across them leaked 80 nA
   each. Fix: PC pulled to VDD under PD, short footers under RS and MN12, a header on the VCMI follower and VCMI
   pulled to VSS under PD (at ss the operating point had left VCMI floating at 0.5 V). The bias alone falls from
   0.74 to 0.11 uA at ff.

3.8 Plain pair short of gm
   Cause: with a tail of 0.8 I0, a weak-inversion NMOS pair reaches only 11.8 /V even with R = 0, against the
   14 /V asked. At +/-50 mV it would have to run at 15:1, which needs a 92 mV difference of Vgs. Fix: each input
   is a follower at constant current, so the degeneration current equals Vin/R.

3.9 Follower headroom
   Cause: with an NMOS feedback device, its gate fell below the follower's source at tt and the follower went into
   triode (slope 7 times low). Fix: a PMOS feedback device from VDD and an NMOS sink at the source.

3.10 Body effect of the followers
   Cause: the source tracks the input with 1/n, about 0.77. Fix: RDEG is sized for that (19 kOhm), so Kv/f0
   carries n and is no longer a pure resistor ratio.

3.11 Current-starved ring sublinear
   Cause: f went as I^0.79 (3.13 to 5.43 MHz for 2.5 to 5 uA), because each trip point moves with Vgs(I). Fix:
   differential stages clamped at VREFP and VREFN by replica-biased followers.

3.12 Fixed-swing ring still sublinear
   Cause: in ring-only runs, 5 to 8.5 uA gave a frequency ratio of 1.58 to 1.64 against 1.70, and the slope at
   the crossing showed the same shortfall. It did not change with the cmim size, with half the current or with
   the pair's L. This set the 2.24 % at tt_1v20_27c. Fix: see 3.22.

3.13 Narrow mirror copies in weak inversion
   Cause: copies 0.25 to 0.5 um wide from 4 to 8 um masters carried far less than their ratio at low current, the
   restorer never pulled X low, and the phases stopped toggling at -50 mV. Fix: every ring mirror is built from
   1u/1u units with m.

3.14 One-device restorer
   Cause: a single NMOS between OP and ON stayed off from body effect (X at 1.15 V or above). Fix: a restorer pair
   with its own tail, slaved to the ring current.

3.15 Ring at rest after PD release at ss
   Cause: the symmetric common-mode point held, and a kick timed by PD was lost while the bias ramped up. Fix:
   MKICK takes about 2 % of the ring current from O0P at all times. It scales with the current, so f stays
   proportional to the current.

3.16 Newton stall at phase edges with the sampler as load
   Cause: with the first cut's sampler, whose master latches followed the phases for half of every cycle, all
   eight D pins went to mid-rail together, or a phase edge fell inside a 0.5 ns step, and the vco and wake
   benches stopped at ss and ff even with a 0.25 ns largest step. The ring without the sampler never stopped.
   Fix, partial: the Y sink was raised to half the ring current and a full-swing inverter drives PH. The sampler
   now follows the phases for 3.6 ns a cycle only (section 5.6).

3.17 f0 spread
   Cause: f0 = I0/(16 C Vsw) carries R0 and the cmim, and measured f0 spreads far wider than the +/-21 % that RC
   alone explains (vco and wake benches). Fix, partial: the switched-capacitor swing reference of 3.20; 3.21
   gives what is left.

3.18 Core power
   Cause: the first sizing took 139 uW for the core at tt. Fix: half the stage currents, 114 uW.

3.19 Low clamps above their reference
   Cause: the replica was a diode at about 0.27 V drain to source while the clamps' drains sit at VDD, so
   drain-induced barrier lowering held the low level 30 to 50 mV above VREFN, and 13 mV higher at -50 mV than at
   +50 mV. Fix: the replica's drain is at VDD, and an amplifier (MEA, MEB) holds its source at the swing
   reference.

3.20 Swing reference
   CA and CB (15 um cap_cmim each) alternate between VREFP and VSC at PHI1 and PHI2 against an I0 copy, so the
   swing is I0/(fs (CA + CB)). CF (1.25 pF) and RF with CF2 (100 kOhm, 0.5 pF) keep the 40 MHz packet ripple off
   the amplifier. Cause of a hold at start-up: before I0 ran, the capacitors pulled VSC to VREFP. Fix: RDY (MRD
   against MRP from PB) holds VSC at VREFN from the bias start until I0 passes half its value. With 0.5 um NMOS
   switches the packets were incomplete at ss (swing 14 % high); 2 um switches fix it.

3.21 f0 spread with the swing reference, open
   Cause: device currents showed that the frequency follows the stage tail. The tail's drain (VREFP less the
   pair's Vgs) is 0.24 V at ss and 0.56 V at ff, while the master's drain is at its gate voltage, 0.5 V and
   0.25 V. The tail therefore carries 0.45 of the master current at ss and 0.59 at ff, and the V-to-I adds an I0
   offset of 4 to 15 %. Units of 0.5/1.5 um and a cascode on MPI leave f0 at 3.91 / 4.92 / 5.90 MHz (ss / tt /
   ff). The next step is a master whose drain follows the tail's, or a swing reference fed from a replica tail.

3.22 Ring bow
   Cause: the tail's share of the master current falls 8 to 12 % over +/-50 mV, and the delay per unit tail
   current rises about 7 % with current. Fix: the replica source sits on RS (19 kOhm), which carries a quarter
   of the ring current, so the low clamps rise with the current, and the followers' tail is raised to 0.75 I0.
   The ring's f/I stays within 2 % from -25 to +50 mV. The -50 mV point still reads high at tt and ff, where the
   V-to-I nears zero ring current (inl_pct 1.20 / 0.66 / 2.15 % at tt / ss / ff).

3.23 Slow V-to-I
   Cause: the 4u/4u feedback gates (0.4 pF on D1, D2) settled the ring current with a time constant of about
   40 ns, so levels measured after a large step read wrong. Fix: 2u/2u; the ring current now settles within
   75 ns of a 75 mV step.

3.24 Core current under PD
   Cause: NMOS legs with VDD across them drew 2.36 uA at ff (Y pull-downs 1.29 uA, MPC 0.32, tails 0.28,
   restorer tails 0.10, I0 copies 0.15). Fix: every NMOS current source sits on SK, a 4 um footer opened under
   PD. NBR, G, VLG and RDY are pulled to SK rather than VSS, because diode masters conducted backwards from the
   floating SK. Y is pulled high (PH low) in place of X low, which had let 0.3 uA a stage through the restorer.
   PR is pulled to VDD, and the swing-reference hold opens under PD. Result 0.149 uA at ff.

3.25 Newton stall at a PH edge
   Cause: PH rose 0.28 V in each of two 0.25 ns steps and a sampler flop's input stage flipped inside one (vco
   bench at ff on an earlier netlist, wake bench at tt). Fix, partial: trtol=2 in the wake bench, at about 30 %
   more CPU. The vco bench runs at all three corners without it, which moves the stop rather than curing it.

3.26 Bias starts without its start-up device
   Seen when the planted fault removed MN4: both supply ramps of the startup bench still brought the reference to
   11.07 uA at tt and at ss, because the subthreshold current that flows while VDD rises keeps the cell off its
   zero-current state. After a release from PD, where PC is held at VDD, the cell stayed at 0.75 nA at tt and
   woke in 1.108 us at ff (0.968 us with MN4). The start-up device therefore serves the release from PD, which
   the wake row catches. The bias_startup row cannot catch this fault, and it stays listed as a miss.

4 Clock, logic and top level
============================

4.1 Node names that differ only in case
   Cause: the clock generator named internal nets clks and clkc beside its ports CLKS and CLKC, and ngspice,
   which ignores case, shorted each driver's input to its output. Fix: internal nets renamed.

4.2 Operating point of the delay line at ss and -40 C
   Cause: the transient operating point of the clock generator failed to converge at ss_1v08_m40c, and any small
   change moved the failure. Fix: ``rshunt=1e12``, as for the front end.

4.3 Mapped logic too large
   Cause: a population count and a modulo-7 index in the rotator mapped to 158 cells. Fix: thermometer-to-binary
   decode and an explicit three-stage rotation, 58 cells. A bubble in the flash code is then applied as it stands
   but counted by its top edge.

4.4 Time step of the whole-modulator run
   Cause: a print step of 100 ps also capped the time step at 100 ps, and the sparse solver's factorisation took
   half the run. Fix: a 1 ns print step and KLU.

4.5 Time steps spent in the delay line
   Cause: a histogram of the accepted time points of a whole-modulator run at tt_1v20_27c put 218 of 262 points a
   cycle in the 6 to 8 ns after each CLK edge, where the edge ripples through eleven delay cells of four stages
   each, and through the blocks that each phase starts. Fix: the last 2.9 ns of the line are one rppd-cap_cmim RC
   and two inverters, and the clock generator drops from 172 to 112 MOS. The gaps are 4.0 ns at tt, 5.5 ns at ss
   and 3.2 ns at ff (clock generator alone at the three corners). A profile run over 3.6 cycles then gave 235
   accepted points a cycle, but more rejected points and iterations, so the CPU time a cycle did not fall (59
   against 56 CPU-s).

4.6 Supply resistance and Newton stalls
   Cause: with VDD behind 1 Ohm, runs that hold the sampler stopped with 'timestep too small' at node vdd, and
   the time of the stop moved with any change to the deck. Fix, partial: VDD behind 0.1 Ohm lets the VCO and wake
   benches run at tt and ff. Runs at ss and the whole-modulator run at tt still stop (the latter at 0.50 us), so
   the cause is open and listed in signoff/pending.

4.7 Isolation held high
   Cause: a clamp to VDD on a line driven from the switched rail forward-biases the drain junction of its
   unpowered PMOS driver. Fix: every isolated line is held low, and the front-end drivers of P1B and P2B stay
   always on.

4.8 Phases after a stopped clock
   Cause: the clock generator's PHI2, CLKC and CLKS are NORs of a clock that stops low, so they would rise between
   the fall of PD and the release. Fix: ISO takes the place of PD in the clock generator, and power-good is a NOR
   with PD, so ISO rises as soon as PD does.

4.9 Newton stall as the phases start
   Cause: the power_ctl bench stopped with 'timestep too small' at node vdd 25 to 35 ns after the first phases, at
   ff and at ss. Fix, partial: VDD behind 0.1 Ohm, reltol 1e-3 and a 720 ns run. The ff run then completes; the
   ss run still stops at 592 ns, after every wake figure is taken.

4.10 Ci release and the switched rail
   Cause: with the logic on the switched rail, its CIRST output is low while the rail is off, so Ci would not be
   shorted under PD. Fix: ISO, which is always on, high under PD and released at the second gated clock after the
   rail is good, drives CIRST, and the logic's own release count is removed.

4.11 Newton stall as the switched rail powers up
   Cause: in the whole modulator every standard cell powers up within the 3 ns the header takes to raise VDDS,
   and the dc runs at tt stopped 2 ns after PD fell. Fix: the PD source of the dc runs carries a comb every 0.1 ns
   over the first 12 ns after its fall.

4.12 PD current without owners
   Cause: the idle bench printed only the total, so about 0.9 uA of the 2.42 uA at ff_1v32_125c had no block to
   answer for it. Fix: after the transient the bench sums, block by block, the currents that enter the PMOS sources
   and wells on VDD (device terminal currents, no source added to the netlist), and prints the switched rail behind
   the power-control header, the always-on part and the shares of the power control, flash, front end and bench
   loads; integrator, VCO core and bias are the rest. PSP reports these PMOS terminal currents with the opposite
   sign, which the sums undo. In a scratch copy of the bench on the previous netlist the shares at ff were 0.74 uA
   for the flash, 0.72 for the front end, 0.44 for the power control (0.19 of it through the header), 0.11 each for
   the integrator, VCO core and bias, and 0.07 for the loads.

5 Whole-modulator runs
======================

The entries below are the attempts at a whole-modulator run that finishes its 122 cycles within its CPU budget.
Each was measured on a run of 12 cycles after wake at tt_1v20_27c, +half scale, on the netlist of the time,
with the installed ngspice. Where an entry names Newton failures, they were counted with a build of the same
ngspice sources that prints the time, step and most-moved node of every failed Newton solve; that build served
diagnosis only, and no figure of a row comes from it. Cycle counts start at the first clock after wake.

5.1 Every DC run simulated twice
   Cause: the deck had a .tran line and also ``run`` in its .control block, so ngspice in batch mode ran the
   transient a second time after the control block ended, and the DC runs cost twice what they measured. The
   power measures of the first pass also failed, because their expressions were not saved. Fix: the transient is
   started from the control block alone, the measures follow it there on saved vectors, and ``quit`` ends the run.

5.2 Stop time short of the last sample
   Cause: the run stopped at the first edge plus 120 periods and 10 ns, while the bits of cycle 120 are read
   40 ns after its edge. Fix: the run stops one period after the last cycle's edge.

5.3 Where Newton fails
   Cause: a traced run of the first cut at tt showed every failure (each costing at least 100 iterations, and the
   run's end when a retry starts from a NaN iterate) in one of three places: 3.3 to 5.5 ns after a CLK edge, where
   the RC tap of the delay line starts phase 1 or phase 2 and the logic, sampler, drivers and rails switch
   (steps of 0.15 to 1 ns); 1 to 3 ns after the CLK fall, where the seven comparators regenerate (steps of 70 to
   300 ps); and anywhere in the flat part of a cycle at a flip of a VCO restorer or of a sampler flop's input stage
   (steps of 0.5 to 1 ns). In each the failed iterate moved up to several hundred nodes by more than 0.3 V.

5.4 A global step cap and trtol alone
   Cause: with the first cut's netlist, a largest step of 0.25 ns everywhere still stopped at 0.44 us, at 11.3
   iterations a point, and trtol=14 alone stopped at 0.64 us; both only moved the stop. Fix: none; see 5.5.

5.5 Breakpoint combs after the CLK edges
   Cause: the failures of 5.3 near the clock edges fall where the step has grown back after the CLK corner.
   Fix: the CLK source of the DC runs carries extra corners on its flat parts, every 0.5 ns from 2.75 to 7 ns
   after each edge, so the step restarts small before the RC tap moves at any corner. Each corner of a comb costs
   about five points. With the first cut's netlist and default trtol, a comb every 0.5 ns over the first 8 ns
   after both edges ran 12 cycles without a stop, at 324 points, 5.4 iterations a point and 55 CPU-s a cycle; its
   two Newton failures were both restorer flips in the flat part of the cycle (5.9). A comb every 0.25 ns cost
   410 points a cycle. A comb after the fall alone, with trtol=14, left three failures 3.3 to 4.9 ns after the
   rise, two at the comparators and five in the flat part in 12 cycles, and reltol=2e-3 or method=trap, each with
   trtol=14, ended a run at the comparators within 7 cycles, so trtol stays at its default and reltol at 1e-3.
   abstol=1e-6 cut the iterations by a third but let Newton fail 1 ns after every other CLK rise, and
   chgtol=1e-13 stopped a run within a cycle. vntol=1e-4 saved about 2 % of the iterations.

5.6 Sampler flops following the VCO
   Cause: CLKS was low for half of every cycle, so each sampler flop's master latch followed its VCO phase for
   25 ns a cycle and flipped wherever a phase edge fell, in the flat part of the cycle and in long steps. Fix:
   CLKS is low only from the CLK fall until the RC tap falls (3.2 to 5.5 ns), and the VCO is sampled as phase 2
   begins, which is the same integration window for the VCO, since the integrator holds through the gap. The
   second bank, which only holds the previous sample, is eight sg13g2_dlhrq_1 latches open during PHI1E
   (96 MOS fewer).

5.7 DAC switch drivers, reverted
   Cause: every DAC unit carries its own AOI and OAI gates to combine its select with the phase (20 MOS a unit,
   320 in all). Attempt: each half of a unit as one PMOS and one NMOS on a common gate, the DAC1 units switched
   onto reference rails that a phase-2 switch pair connects, and a DAC2 unit's gate one NOR or NAND of its CODE
   bit with phase 1 (front end 442 to 188 MOS). At ss_1v08_m40c the frontend bench then read a tracking error of
   0.0138 % (row 0.01 %) and a DAC2-to-DAC1 ratio of 1.009, and 1.015 with rail switches of three unit widths
   instead of eight, against 0.0051 % and 1.0005 with the first units. The rails float at the last reference in
   phase 1 and touch the input plates, and their switches add to DAC1 what DAC2 does not have. Fix: the first
   units are kept, and the saving is still open.

5.8 Logic mapped for area, not for MOS
   Cause: ABC minimised the kit's cell area, which favours cells with many small devices. Fix: it maps against a
   copy of the Liberty whose areas are the cells' MOS counts (scripts/mos_liberty.py), 662 to 628 MOS. With the
   Ci release count moved into the power control (4.10), ABC mapped the rest to 674 MOS, keeping mux4 cells of
   26 MOS; an ``opt -full`` pass before ABC and sg13g2_mux4_1 left out bring it to 596.

5.9 Restorer flips in long steps
   Cause: with the first cut's VCO, the failures in the flat part of the cycle sat at the cross-coupled restorer
   of a stage (node XB) in 1 ns steps, and two of them ended 12-cycle runs. Fix: the VCO core's stages have no
   regenerative node (3.14); with it the flat part of the cycle ran at one point a nanosecond and three
   iterations a point. A phase edge and the sampler input it drives still failed Newton twice in 24 cycles of
   1 ns steps, so the largest step of the DC runs is 0.5 ns.

5.10 Sampler flops at the sampling instant
   Cause: the sampler flops take asynchronous VCO phases, so now and then a phase edge falls at the CLKS edge and
   a flop's latch regenerates from near balance, with a time constant of tens of picoseconds. In the vco bench
   at ff_1v32_125c with 0.25 ns steps, Newton failed inside a sampler flop 2.5 ns after a CLKS rise, and at the
   XOR gates and their loads 1.7 ns after PHI1E opened the latches, and the run stopped at 1.09 us. The DC runs of
   CI with the combs of 5.5 stop after 3 to 21 cycles; the traced runs put their stops at such edges. The combs bound the step near the clock
   edges to about 0.2 ns, which is still long against a regenerating latch, and a comb fine enough costs about
   80 points for each edge. Fix: the sampler runs event driven in the DC runs (5.13).

5.11 Cost of a cycle
   With the combs of 5.5, a 0.5 ns largest step, the redesigned VCO core and the trimmed DAC units of 5.7, a
   steady cycle at tt cost about 300 accepted points and 1,500 Newton iterations (three to four a point, with a
   tail of points that need 20 or more at the clock edges), about 40 CPU-s at about 13 us a MOS and iteration.
   The committed netlist (2,362 MOS with the power control, first-cut DAC units) cost 45 to 52 CPU-s a cycle over
   the whole of the CI's dc runs, wake and the retries of the stop included, so a run of 122 cycles would take
   about 100 CPU-min against the budget of 30. The flat part of the cycle takes three iterations a point; the first
   2 ns after each CLK edge take half of all iterations.

5.12 Time points doubled by any XSPICE instance
   Cause: ngspice sets trtol to 1 in place of its default of 7 as soon as a circuit holds an XSPICE instance,
   and says so in one line of its log ('Reducing trtol to 1 for xspice A devices'), so every truncation-error
   estimate of the analog circuit shrank sevenfold. With an idle adc_bridge and d_inverter added to the netlist
   of the time, a run of 7.2 cycles from PD high at tt took 3,422 accepted and 775 rejected points against
   2,289 and 226 without them. Fix: the DC runs set xtrtol, the variable that ngspice reads in place of the
   reduction; with xtrtol=7 the run with the idle instances took 2,288 and 223.

5.13 Logic and sampler event driven
   Cause: the DWA, the dither counter and the sampler held 1,094 of the 2,362 MOS, and the sampler's flops were
   where the runs stopped (5.10). Fix: the DC runs take the subcircuit modulator_digital from
   spice/digital_events.spice, where the same logic runs in Icarus through d_cosim (rtl/*.sv, with the sampler
   as rtl/sampler.sv) behind adc_bridge inputs at half the supply, and its outputs drive kit inverters on the
   switched rail; each VCO phase keeps a kit inverter as its sampler load. The idle bench keeps the kit cells
   (spice/digital.spice), since their leakage is part of the PD current. A run from PD high through wake and
   three cycles at tt (trtol 14, 1 ns largest step, the machine shared with other runs) took 1,664 points,
   6,438 iterations and 128 CPU-s, against 1,764, 7,054 and 232 CPU-s with the kit cells, and the supply power
   over the three cycles was 396 against 404 uW. The whole-run netlist went from 2,362 to 1,352 MOS, and to
   1,318 with inverters in place of buffers at the outputs.

5.14 Step limits after the logic left
   Four-cycle runs at tt after wake, counted from a traced build, still with SEL and DITH at mid-rail (5.16),
   so they compare settings rather than give the final cost: with combs, 0.5 ns largest step and trtol 7,
   298 points and 1,468 iterations a cycle; without the combs 230 points but 1,436 iterations and one Newton
   failure; a largest step of 1 ns, 270 and 1,423; abstol 1e-9, 1,365; vntol 1e-3, 1,403; trtol 14 with a
   1 ns largest step, 218 points, 1,174 iterations and 33 rejections a cycle, with no Newton failure. The
   iterations that remain are spread over the blocks (the clock generator, the VCO, the flash, the front end
   and the power control, in that order, after the digital block's own bridges), and in most of them ten or
   more nodes were still moving, so neither tolerance buys much. The DC runs use trtol 14, a 1 ns largest
   step and the combs.

5.15 DAC unit drivers trimmed to their tie-offs
   Cause: every DAC unit carried the general AOI and OAI drivers with inputs U, DB, Y and Z, most of them tied to
   a rail, and a tied gate still costs its device's evaluation in every Newton iteration. Fix: the Cs and DAC1
   units 0 to 6 are fe_dac1_unit (NAND2, NOR2 and two inverters, 16 MOS) and the DAC2 units are fe_dac2_unit
   (Y and Z gone, 20 MOS); unit 7 keeps the general cell. The whole-run netlist has 1,230 MOS.

5.16 Unknown state in the event-driven logic
   Cause: ISO is high from the first instant of a run, and the asynchronous resets of the RTL (always_ff on
   posedge pd) saw no rising edge in a level that never moved, so the DWA pointer and the dither counter stayed
   unknown in Icarus, and the dac_bridge drove SEL and DITH at mid-rail into the kit inverters. The runs still
   converted, but drew about 120 uW more than with the kit cells (520 against 404 uW at tt over three cycles).
   Fix: the d_cosim wrapper hands ISO to the modules one picosecond late, so the reset rises from unknown;
   tests/test_digital_events.py runs the wrapper in Icarus from a reset held from time zero and fails on any
   unknown output.

5.17 Newton stops late in the run, open
   With the logic and sampler event driven, the DC runs at tt, ss and ff (before the new VCO core, machine
   shared) stopped with 'timestep too small' after 108 cycles (dc_neg, tt), 104 (dc_pos, ff) and 55 (dc_pos,
   ss), 5.2, 4.2 and 7.7 ns after a CLK rise, where the RC tap starts phase 1 and the DAC drivers and bootstrap
   switches move. Cause: ngspice lets a failing Newton solve run at least 100 iterations whatever itl4 says, and
   without voltage limiting in the kit's models such a solve ends far from any solution, which the retries
   start from. The same deck in a traced build of the same sources ran through the instant of the ss stop, so a
   stop depends on the exact steps taken. Fix, partial: the combs after each CLK edge run to 9.25 ns, past the
   phase-1 drivers at ss. The next step is to find which node leaves first at such an instant in a traced run
   that stops, and to make that edge one the step control sees.

5.18 First runs through the averaging window
   dc_pos at tt with the logic and sampler event driven, the old VCO core and combs to 7 ns ran its 121
   cycles: error_pct 0.50 %, power 0.582 mW, 259 points, 44 rejections and 1,431 Newton iterations a cycle,
   24.6 CPU-s a cycle and 50.5 CPU-min for the run, on a machine running seven other simulations.

5.19 Start-up bench at ss with the new V-to-I load
   Cause: with the V-to-I of the swing-reference core as its load, the start-up bench at ss_1v08_m40c stopped
   with 'timestep too small' at 5.06 us of the 10 us ramp (node vddf), where the bias and the V-to-I pass through
   weak inversion in steps of up to 200 ns. Fix: the fast ramp's PWL carries a corner every 0.5 us. The bench
   then reads 11.07 / 11.08 / 10.08 uA at tt / ss / ff.

5.20 Newton stop at ff with the drawn VCO core
   Cause: with the extracted VCO core and the power-down changes of the flash and front end, the CI run of
   dc_neg at ff_1v32_125c stopped with 'timestep too small' at 1,514.2 ns, 4.2 ns after a CLK rise and 28 cycles
   in (11.8 CPU-min), where the stops of 5.17 fell. The nine other runs went on. The same deck from that run folder
   passed the stop with xtrtol 7, and with a comb every 0.25 ns after each CLK rise in place of 0.5 ns. Fix: a
   stopped run is simulated once more from the start with the denser comb after the rise, and prints attempts = 2
   with the CPU time of both runs. The DC runs' limit is raised to 110 minutes for such a run. Open: in that
   CI run five of the ten DC runs stopped, all 4.2 to 8 ns after a CLK rise: dc_neg at ff after 28 cycles,
   dc_neg samples 1 and 2 after 46 and 116, dc_pos at ff and ss after 68 and 110. The previous CI run, with the
   schematic VCO core and before the power-down changes of the flash and the front end, had none, and which
   change raised the rate is not known. A retry that starts after about 100 cycles cannot finish inside the
   limit. The second attempts of the five runs were started by hand from their run folders; see the long runs.

5.21 Where the DC runs stopped
   Cause, narrowed: the five stops of 5.20 fell 4.2 ns after a CLK rise at ff, 5.3 ns at tt and 7.8 ns at ss,
   where phase 1 starts at each corner, and each failing step began 0.27 to 0.35 ns after a point of the comb,
   the third step after it, grown to 0.15 to 0.2 ns. All five ended at a step of 1.25e-21 s, an eighth of
   ngspice's smallest step, so the last solve at that smallest step failed as well. The same deck on the
   installed ngspice stops again at 1,514.218 ns with the same output. Builds of the ngspice sources with a log of
   every Newton iteration, made outside the project (the 45 sources with gcc 12 and with gcc 14, and a later
   development version), all ran through that instant, so the failing solve itself was not seen. The log of the
   later version over the first 30 cycles shows, every cycle at ff, solves of 20 to 26 iterations at the
   start of phase 1 with the largest updates on the gates of the DAC2 switch drivers (GNN, GPN, GNP) and the
   bootstrap nodes (X, MID, GATE), 14 to 23 iterations on the DAC1 gates 1 ns after the rise, and up to 30 on the
   bootstrap node X 1 ns after the CLK fall. Fix: the comb after each CLK rise is twice as dense (every 0.25 ns
   from 2.75 to 9.25 ns), so the steps over the start of phase 1 stay near 0.1 ns; a run that still stops is
   repeated once with trtol 7, and the DC runs' limit is 100 minutes, so that CI ends within its two hours. The
   ten DC runs with the denser comb, CA and CB of 16.5 um, the schematic and the extracted VCO core
   (signoff sim dc_pos dc_neg, all at once on eight cores) all finished at the first attempt: 335 to 352 points
   and 1,511 to 1,558 Newton iterations a cycle, 50.7 to 52.1 CPU-min a run, against 290 to 295 points and 1,392
   to 1,451 iterations with the comb every 0.5 ns. Ten runs without a stop do not show that the cause is gone,
   which stays open.

5.22 Codes of mismatch sample 2
   In the ten runs of 5.21 sample 2 reads -0.625 % at +half scale and -1.000 % at -half scale, on the row's bound,
   where the typical runs at tt and sample 1 read 0.000 to -0.375 %. These figures do not show an offset: a run's
   figure also holds the change of the integrator's state over its 100 cycles (README section 1), so a single run
   is one draw from a spread that these runs do not measure. The flash codes of sample 2 dwell 25 / 75 % on their
   two levels (50 / 50 % at tt), and its VCO counts spread from 1 to 8 (2 to 6 at tt), so its second stage carries
   a residue about twice as large and reaches a count of 8, the top of CODE. Whether that costs accuracy has not
   been traced. The dwell and count figures come from the codes of cycles 21 to 120 of the typical runs and of both
   samples, decoded with scripts/recombine.py.

6 Crossings
===========

The entries below come from ``make crossings`` (schematic, 2026-12-21), which runs each block bench once at the
crossings of the long runs, section 3. No block was changed after these runs.

6.1 Wake past 1 us at 125 C, open
   The wake bench reads 1.093 us at ss_1v08_125c, 1.119 us at ss_1v32_125c and 1.160 us at
   ff_1v32_125c_rc_wcs against the 1 us of the wake row (0.943 us at ff_1v08_125c). In each of these runs the
   bias current is within 1 % of its final value 55 to 59 ns after PD falls, so the VCO frequency sets the time.
   Cause: not traced. Fix: none yet.

6.2 VCO at ss, 1.08 V and 125 C, open
   The vco bench reads Kv 31.1 MHz/V, Kv/f0 6.7 /V and a loop gain of 0.44, against the 0.8 to 1.25 of the
   architecture (section 2), with vco_linearity at 1.95 % and a ceiling of 6.84 MHz. At ss_1v32_125c the same
   bench reads Kv 61.5 MHz/V and a loop gain of 0.88, so the loss comes with the low supply at ss and 125 C.
   vco_linearity also misses at ff_1v32_125c_rc_wcs (2.62 %), ss_1v32_125c (1.49 %) and ff_1v08_m40c (1.10 %).
   Cause: a DC sweep of the V-to-I alone shows the follower M1P in triode. At ss, 1.08 V and 125 C its source S1
   sits at 0.40 V, since the 20u/2u device needs only 0.14 V of VGS there, while its drain D1 sits at 0.48 V, one
   VSG of the 2u/2u feedback device M2P below VDD. With 80 mV across it, S1 follows VINP by a third of the
   expected slope, and the ring master current moves by 3.3 uA over +/-50 mV against 7.1 uA at ss_1v08_m40c.
   Attempt, not taken: M2P, M2N and their copies M3P, M3N at 8u/2u lift D1 to 0.63 V. The sweep then gives
   6.6 uA, and the vco bench reads a loop gain of 0.90 and 1.49 % at ss_1v08_125c, 0.86 and 0.90 % at
   ss_1v08_m40c (with trtol=2), 1.01 and 2.37 % at ff_1v32_125c. At tt the bench stopped with 'timestep too
   small' at 1.04 us on a PH edge, with and without trtol=2, and on the extracted core at tt and ss as well
   (3.25), so the change waits for a vco bench that runs through its phase edges.

6.3 Newton stops at the crossings, open
   11 of the 70 runs stopped with 'timestep too small'. Ten name node vdd with a step under 1e-21 s: vco (two),
   wake (three), power_ctl (three) and frontend (two), seven of them at ff and -40 C or with fast passives
   against slow devices. The start-up bench at ss_1v08_m40c_rc_bcs stopped at 5.18 us of the fast ramp on node
   vddf. The start-up, power_ctl and frontend stops are cured by breakpoint combs in their benches (6.5 to 6.7).
   The wake stops at ff_1v32_m40c (977 ns), ss_1v08_m40c_rc_bcs (543 ns) and ff_1v08_m40c (688 ns) and the vco
   stops at ff_1v08_125c (83 ns) and ss_1v08_m40c_rc_bcs (228 ns) remain (6.8).

6.4 PD current at ff and 125 C
   The idle bench reads 2.17 uA at ff_1v08_125c and 2.42 uA at ff_1v32_125c_rc_wcs, the same as at ff_1v32_125c,
   against the 2 uA of the pd_current row, which the specification states at ff_1v32_125c alone. The flash
   bench reads 0.81 and 0.92 uA for the flash alone at these crossings (1.13). Fix: the flash latches and decoder
   on a rail switched off by PD and the DAC gate pull-ups on the switched rail (1.16, 1.17). The idle bench then
   reads 1.49 uA at ff_1v08_125c and 1.62 uA at ff_1v32_125c_rc_wcs.

6.5 Start-up bench at ss with fast passives
   Cause: at ss_1v08_m40c_rc_bcs the start-up bench stopped at 5.18 us of the fast ramp (node vddf), with VDD near
   0.56 V, where the bias cell and the V-to-I leave weak inversion. Between the 0.5 us corners of 5.19 the step
   grew back to 200 ns. Fix: the fast ramp carries a corner every 0.1 us over its 10 us. The run then finishes
   with 13.54 uA. At the locked corners the bench reads the same 11.07 / 11.08 / 10.08 uA at tt / ss / ff as
   before, in 32 / 42 / 34 CPU-s against 34 / 42 / 35.

6.6 Power control as the rail powers up and the phases start
   Cause: at ff_1v32_m40c the power_ctl bench stopped 1.3 ns after PD fell, while the header raised VDDS and the
   clock generator and sampler powered up within one step, as in 4.11. With a comb on PD alone the same run went
   on to 638.5 ns and stopped 3.3 ns after a CLK fall, where the RC tap starts the phases (5.3). The stops at
   ff_1v32_125c_rc_wcs (640 ns) and ff_1v08_m40c (589 ns) fall 4 to 5 ns after a CLK fall too, and the bench without
   combs also stopped at 638.9 ns at the locked corner ff_1v32_125c. Fix: PD carries a corner every 0.1 ns
   over the 12 ns after its fall, and CLK is a PWL that repeats every 50 ns with a corner every 0.5 ns from 2.75
   to 9.25 ns after each edge, the combs of the DC runs (4.11, 5.5). The three crossings and the three locked
   corners then finish, in 105 / 121 / 140 CPU-s at tt / ss / ff against 108 / 96 s and a stop after 95 s.
   Against the bench without combs, the release and the first PHI1 move by less than 0.1 %, the rail and
   power-good times by up to 41 ps and the running switched-domain current by 1.0 to 1.2 %. A run at tt with
   a 0.05 ns largest step and no combs (a copy of the deck without combs) gives 36.80 uA for that current
   and 2.27 ns for power-good, against 36.41 uA and 2.24 ns with the combs and 36.04 uA and 2.20 ns without,
   so the combs bring these figures closer. The PD currents of a few nA at tt and ss are averages of the CLK
   edge currents over 200 ns and follow the time points: 4.73 nA at tt with the combs, 4.57 nA without and
   3.58 nA with the 0.05 ns step. No row reads this bench.

6.7 Front end as the phases start
   Cause: the frontend bench stopped at ss_1v32_125c (565 ns) and ff_1v08_m40c (364 ns), 5.0 and 3.8 ns after a
   CLK rise, where the RC tap starts PHI1 and the DAC drivers and bootstrap switches move (5.3). The 0.5 ns
   largest step of the bench had stopped the tt run at 364 ns before. Fix: CLK is a PWL that repeats every
   50 ns with a corner every 0.5 ns from 2.75 to 9.25 ns after each edge, as in 6.6. Both crossings then finish
   and meet their rows. At the locked corners the bench reads the table below, in 119 / 136 / 114 CPU-s at
   tt / ss / ff against 116 / 148 / 123 without the combs. sampling_cap rises by 0.8 % at tt and 1.3 % at ff,
   because its charge integrals take the input current through PHI1, where the combs now place the time
   points. Scratch copies of the deck without the combs and with a 0.1 ns largest step read 1.008 pF at tt and
   0.911 pF at ff, so the figures with the combs are the closer ones.

   The table compares the frontend bench at the locked corners without and with the combs (signoff sim,
   schematic, 2026-12-21).

   ==================== ================ ================ ================
   Figure               tt_1v20_27c      ss_1v08_m40c     ff_1v32_125c
   ==================== ================ ================ ================
   sampling_cap before  0.9995 pF        1.0972 pF        0.9001 pF
   sampling_cap after   1.0076 pF        1.0986 pF        0.9116 pF
   input_switch before  0.000395 %       0.00723 %        0.000842 %
   input_switch after   0.000397 %       0.00729 %        0.000842 %
   DAC ratio before     1.0000           0.99987          0.9986
   DAC ratio after      1.0000           0.99989          0.9986
   ==================== ================ ================ ================

6.8 Sampler inputs at the VCO phase edges, open
   Cause: scratch copies of the crossing decks that saved every node show the same last step before the stops of
   the wake bench at ff_1v32_m40c and of the vco bench at ff_1v08_125c and ss_1v08_m40c_rc_bcs. One or more VCO
   phases cross mid-rail, and the input inverter of a first-bank sampler flop (node Db of sg13g2_dfrbpq_1, in
   xnow0 to xnow7) swings 0.34 to 0.8 V within one 0.25 ns step, 4.8 ns after a CLKS rise in the wake run and
   11 ns after one in the vco run. In the vco run at ss_1v08_m40c_rc_bcs five phases rise together there, 178 ns
   after PD falls, while the ring starts. Newton then fails and its retries do not recover (section 5). The
   wake stops at ss_1v08_m40c_rc_bcs and ff_1v08_m40c were not traced. The phase edges are asynchronous to every
   source of the benches, so a comb cannot put corners on them.
   Attempt: a 0.1 ns largest step in place of 0.25 ns, in scratch copies of the decks. The wake run at
   ff_1v32_m40c then finishes with 0.712 us (met) in 668 CPU-s. The vco runs at ff_1v08_125c and
   ss_1v08_m40c_rc_bcs pass 600 ns without a stop (158 and 151 CPU-s), and the whole run at ff_1v08_125c finishes
   in 916 CPU-s. The wake bench with the 0.1 ns step, run with signoff sim, reads 0.577 us at ss_1v08_m40c
   against 0.593 us with 0.25 ns (655 against 434 CPU-s) and 0.968 us at ff_1v32_125c as before (714 CPU-s),
   and a copy at tt reads 0.832 us as before (715 CPU-s). The move of 2.7 % at ss is more than the bench may
   change, so the step was not committed. vco_curve.py finds only two input levels in the vco run, because it
   splits the run where the input moves by more than 0.5 mV from one point to the next, and the 5 ns input ramps
   move by 0.25 mV a point with 0.1 ns steps, so vco_linearity is not measured. Fix: none yet. A smaller step
   needs the vco script to take its levels from the input schedule, a wake figure at ss that does not depend on
   the step, and runs within the time-outs of the sign-off configuration (25 minutes for vco, 20 for wake).

7 Layout of the VCO core
========================

The core is drawn by layout/vco_core.tcl (make layout) from the kit's Magic device generators and extracted with
capacitance only. The eight stages sit in one row between two dummy stages whose every device is tied to its own
rail. Each stage has the same cell, so every phase leaves on Metal2 at the top edge of its stage with the same
length, and the last stage's outputs return to the first over the row on Metal4 and Metal5. Below the ring, inside a
ptap guard ring, the V-to-I transistors take one NMOS and one PMOS row, with the input pair as ABBA halves of
10 um between 10 um dummies and the I0 and NBR copies interleaved with their masters. The rppd resistors and the
swing-reference caps sit to their right. R0 (eight segments) and RDEG (two) are interleaved in one row of equal
width between two dummy segments, and RDEG's two segments sit symmetrically about the row's centre.

The figure below shows the core (doc/vco_core_layout.png).

.. image:: vco_core_layout.png

The next table gives the vco bench on the extracted core, with the bias cell from its schematic and the sampler
flops as load, beside the schematic figures of the README (run R9).

========================  ==============  ==============  ==============
Figure                    tt_1v20_27c     ss_1v08_m40c    ff_1v32_125c
========================  ==============  ==============  ==============
inl_pct over +/-50 mV     2.26 %          5.39 %          1.58 %
f0                        4.22 MHz        2.99 MHz        4.88 MHz
Kv                        53.3 MHz/V      47.8 MHz/V      52.7 MHz/V
Kv/f0                     12.6 /V         16.0 /V         10.8 /V
Loop gain a g             0.76            0.68            0.75
f at +75 mV               8.17 MHz        6.37 MHz        8.84 MHz
Schematic INL, f0 (MHz)   1.20 %, 4.92    0.66 %, 3.91    2.15 %, 5.90
========================  ==============  ==============  ==============

The extracted figures come from ``signoff run signoff/vco_core.toml`` on 2026-12-21 with the layout and bench as
committed (DRC, LVS and extraction passed; area 40,426 um2). The row vco_linearity reads not measured there,
because the bench also holds the bias cell, which is not drawn; its item vco_linearity/schematic carries these
figures. ``signoff sim signoff/meadow_tally.toml vco --corner tt_1v20_27c`` on the same extraction read
inl_pct 2.26 % and f0 4.22 MHz. No other bench of the modulator was run on the extracted core.

7.1 Copies of a device at one spot
   Cause: identical devices were made at the origin before being moved into their rows, and Magic refuses a cell
   placed exactly on a copy of itself, so the copies of a device were missing. Fix: each device is made at its
   own spot below the cell, then moved.

7.2 Gate strap on a cap landing
   Cause: the landings of the stage cap on its channel were given a Via2 pad like a link column, and its Metal2
   touched the gate strap of MHA, so OP was shorted to VHG. Fix: a cap lands by a stack from Metal3 upwards only.

7.3 Narrow devices from the generator
   Cause: below 0.6 um of width, the generator places the gate contact so that its Metal1 is 0.16 um from the
   diffusion contact (M1.b) and its Metal2 0.20 um at 0.13 um length (M2.b), and the diffusion contacts of a
   0.15 um device are below the Metal1 area (M1.d). Fix: those devices are made with gate_to_polycont of
   0.37 um, and each diffusion contact gets 0.4 um of Metal1 along its strap.

7.4 Tap rails at the cell edges
   Cause: the ntap rail ran to the edge of the stage cell, where the NWell enclosed it by 0.1 um (NW.e), and the
   Metal4 pads of 0.3 um square were below the Metal4 area (M4.d). Fix: tap diffusion ends 0.3 um inside each
   cell and the well reaches 0.3 um above it; Metal4 pads are 0.5 by 0.3 um.

7.5 Pads on one track
   Cause: two Via2 pads of 0.3 um on one 0.24 um track, less than 0.21 um apart, left a notch (M3.b) where the
   dummy stage lands its cap and its gates on one VDD track. Fix: Metal3 pads are 0.4 by 0.24 um, inside the
   track.

7.6 Corners of the ring's crossing
   Cause: the jogs of the crossing left L-joints narrower than the Metal4 and Metal5 width at their corners
   (M4.a, M5.a), and a Metal3 pad 0.20 um from a gate via of the first stage (M3.b). Fix: each segment runs half
   a width past its corner, and the jogs sit clear of the first stage's gate straps.

7.7 rppd without EXTBlock
   Cause: Magic writes rppd without EXTBlock (111/0), so neither the kit's deck nor the extraction from the GDS
   sees a resistor. Fix: scripts/gds_extblock.py adds EXTBlock over each body and the heads that touch it, grown
   0.18 um, and merges blocks closer than the EXTBlock space (EXTB.b, 0.31 um).

7.8 Cells left from an earlier build
   Cause: Magic loaded the .mag files of the previous build and drew the new cells over them, which left old
   NWell in the V-to-I (NW.d, NW.b1, NBL.c, NBL.d). Fix: make layout deletes the .mag files first.

7.9 Head resistance of the split resistors
   Cause: the kit's rppd adds 70 Ohm at each head (35 Ohm um over 0.5 um), so R0 in eight segments would gain
   seven head pairs, 0.98 kOhm or 1.2 %, and RDEG 0.7 %. Fix: each segment is 0.27 um shorter than its share, so
   the sum of every split resistor equals its single body with heads. The schematic carries the same segments.

7.10 Area
   Cause: the first arrangement stacked the resistors and the caps above the V-to-I transistors and left the
   right half of the core empty, 66,665 um2. Fix: the caps hang beside the resistors, and resistors and caps sit
   to the right of the transistors at the height of their nets, 40,426 um2 (391 by 103 um).

7.11 Ring wiring
   Cause: with every ring node spanning its stage on four channels, the first extraction put 47 to 53 fF of
   wiring on each node, 14 fF of it to its partner, against the 3 fF estimated, and the vco bench read f0
   3.78 MHz, Kv/f0 13.1 /V and a loop gain of 0.70 at tt, and 3.18 MHz and 0.55 at ss (schematic 4.92 MHz and
   0.95 at tt). Fix, partial: the stage cap sits next to the link zone and the restorer pair at the end of the
   row, which leaves 33 to 44 fF a node, 8 fF of it to the partner (the crossed pair 60 and 72 fF, and O0P 72 fF
   with the bus to the V-to-I's kick). The f0 that is left is recorded below and stays open.

7.12 Smaller stage cap, not concluded
   A stage cap of 26 fF (3.9 um square) in place of 47 fF, meant to bring f0 back, read f0 5.4 MHz but Kv/f0
   near 28 /V, and the ring stopped at -37.5 mV (vco bench, tt). That run had the left link zone of 7.14, which
   gives the same two faults with the 47 fF cap, so it says nothing about CS. CS stays at 5.37 um, and f0 stays
   open (7.11).

7.13 Operating point at ss on the extracted core
   Cause: the vco bench starts under PD, where SK and the nodes pulled to it float. On the extracted core at
   ss_1v08_m40c, gmin stepping, source stepping and the transient operating point all failed with 1 pA/V of
   shunt at every node, and a start guess of 0 V on SK, NBR and VLG did not help. Fix: the bench sets rshunt to
   1e10 (100 pA/V), four orders below the core's currents once PD falls.

7.14 Clock and PD lines side by side
   Cause: a second link zone at the left of the V-to-I, meant to shorten the bias bus and the kick, ran the
   tracks of PHI1, PHI2, PD and PDB across the whole cell next to each other: PHI1 to PHI2 51 fF, PHI1 to PDB
   50 fF, PDB 292 fF in all. Each phase edge moved PDB, which gates the PD devices of the V-to-I and of every
   stage, and put 6 mV of steps on the input (vco bench, tt): the script found no level, and the ring stopped at
   -37.5 mV. Fix: one link zone on the right, next to the switches of the swing reference (PHI1 to PHI2
   14 fF, PDB 154 fF), with the longer kick and bias bus of 7.11.

7.15 Wake at ff on the extracted core
   Cause: the drawn ring runs slower (f0 4.77 MHz at the end of the wake run at ff against 5.92 on the
   schematic), and the CI run with the extracted core read wake 0.881 / 0.758 / 1.020 us at tt / ss / ff, so the
   row that the schematic met (0.968 us at ff) now misses at ff. The VCO frequency settles last: at ff it starts
   near 30 MHz, undershoots to 20 % below its final value 0.5 us after release, and climbs back with the time
   constant of the swing reference's hold cap CF against the switched CA and CB. Fix: CA and CB 16.5 um square
   in place of 15.0 (21 % more charge a packet, in the schematic and the drawn core), which shortens that time
   constant and lowers the swing. On the extracted core (signoff sim vco and wake, three corners, 2026-12-21):
   wake 0.862 / 0.766 / 0.971 us at tt / ss / ff; f0 4.77 / 3.14 / 5.59 MHz, loop gain 0.90 / 0.68 / 0.89,
   inl_pct 0.57 / 5.28 / 1.52 %, fmax 9.38 / 6.47 / 10.26 MHz (was f0 4.22 / 2.99 / 4.88 MHz, loop gain 0.76 /
   0.68 / 0.75, inl_pct 2.26 / 5.35 / 1.58 %). At ss the frequency barely moves with CA and CB (5 %), so the ss
   loop gain and linearity stay open (6.2); at ff the ceiling at +75 mV now passes fs/2, outside the input range
   that the modulator uses.
