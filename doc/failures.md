# Design failures

Each note gives what was seen, the cause and the fix. Runs named here are scratch transients of the whole VCO at tt unless stated.

## First core did not oscillate

The first core used npn13G2 with Nx=1 at 1.8 mA and 31 fF base coupling. The tank rang down after the supply ramp. An AC run of the core alone gave only -6.7 mS differential conductance at 30 GHz. The Nx=1 device has 28.5 ohm of emitter resistance in the kit model, so its gm/IC at 1.8 mA is about 11 /V instead of 38 /V. The fix was Nx=4 (gm/IC near 20 /V at the same current) and 125 fF coupling, which gives -15.7 mS per core.

## Output power low with CN tuned as a parallel tank

With the feed choke resonating CN in parallel at the output band, the third harmonic at OUT was -36.6 dBm in triple-push. CN then has a high impedance, so it only follows the port's own third-harmonic voltage, and the port capacitance (about 2 ohm at 100 GHz) shorts most of the harmonic current. CN is now capacitive in the output band, so that CN and the buffer input series-resonate the branches' common-mode inductance. An earlier version of this note quoted about -17 dBm in triple-push and -14 dBm in push-push after that fix. No recorded run shows those figures. The first whole circuit gave -33 to -36 dBm in triple-push and -19 to -25 dBm in push-push at tt, read from its sign-off runs.

## Feed choke dropped 45 mV at DC

The first clover model put the choke loss in series. At 16 mA it dropped 45 mV from VDD to CN, which a real choke does not. The choke and bias-T losses are now parallel resistors.

## Timestep too small after the supply ramp

With reltol=1e-4 and self-heating on, three of four runs stopped about 1 ns after the ramp with 'timestep too small' in a core HBT. The same runs completed with reltol=1e-3, with selft=0, and with trapezoidal integration. We keep self-heating on and run every bench with reltol=1e-3, now with trapezoidal integration (see the run-time note below).

## Varactor Q lost in one large device

A band section of one 48-finger device had a Q near 2 at 29 GHz. The kit RF model adds a fixed gate resistance to every device instance, so the bank is built from repeated small cells. An AC run of one cell at L = 0.25 um gave an inverted Q of 5.7 with 4 fingers, 4.1 with 8 and 3.2 with 12. We use 8-finger cells. The 4-finger bank ran the whole VCO at 16.5 s per simulated ns against 11.5 s, for about 0.5 dB more output.

## Tail lines slow after the supply ramp

The first cut's tails took 6.5 ns to settle, because the 100 uA reference alone charged the mirror gate line and its 0.5 pF hold capacitor. The capacitor is gone, and each tail line is driven by a loop with a PMOS pull-up from VDD. IREF is sunk at the loop's comparison node, so no mirror line has to slew. At tt TAIL_A now settles 1.6 ns after the ramp starts (benches/bias.sp).

## Tail current depends on the emitter level

At L = 0.3 um the tail current falls 12% between a 0.30 V and a 0.18 V drain, so a reference at a fixed drain level would run 12% low at slow_cold. The reference finger's drain is held one Vbe below the base level by a small HBT, with 0.73 kohm to take off the difference in current density. It tracks the core emitters within 5 mV at the three corners.

## Core B and C tails off by up to 12% at slow_cold

The TAIL_BC loop balances a copy of its reference against one finger on TAIL_A, and part of that balance moved with the corner through the follower's quiescent current and the short-channel mirror ratio. The follower now runs at a quarter of its replica density and the pull-up pair at L = 0.2 um. Cores B and C sit within -8% and +9.5% of 5.1 mA over the three corners of the bias bench.

## Tuning-level driver slow or ringing after MODE edges

Three causes were seen. Switching the sense input injected charge into the high-impedance replica node, so the reference-side switches are now minimum size. The amplifier's diode node floated up while its sense side was off, so a small bleed keeps it conducting. The 40 uA amplifier slewed its large output gate too slowly, so kick capacitors on the MODE edges now move that gate. VT_PP ramping into push-push with MODE open at slow_cold still takes 5.6 ns (signoff/pending).

## Triple-push too weak at 1.8 mA per HBT

The first cut reached only 0.10 V at the ports in triple-push. Each port's two HBTs are driven 120 degrees apart, so their fundamental currents add to one HBT's, not two. The cores now carry 5.4 mA per HBT at Nx = 4 with a coupling ratio near 0.75, and the ports swing about 0.25 V at the fundamental.

## More core current gave less third harmonic

With ideal bias sources, 6.5 mA per HBT raised the triple-push port swing from 0.30 V to 0.34 V but dropped the third harmonic at OUT from -21.9 dBm to -31.6 dBm. A larger coupling capacitor (340 fF against 216 fF) gained 1.3 dB at the same current. We kept the current near 5 mA and the larger coupling.

## Start-up noise set the time step

The seeded noise currents at the ports drew a new value every 1 ps. Each value is a breakpoint, so the simulator stepped at about 0.16 ps whatever the step limit was, and a 6 ns run took 132 s. A new value every 5 ps, with the same noise density, leaves the noise white to 100 GHz and halves the run time. With the breakpoints gone, gear at a 0.5 ps limit read the triple-push output 1.1 dB low and its frequency 0.24% low against a 0.25 ps limit. Trapezoidal integration at 0.5 ps agrees with gear at 0.25 ps within 0.1 dB and 0.01% at half its run time, so every bench now uses it.

## Section feeds moved the frequency in the window

With 1 kohm feeds from VT_TP, VT_PP and VBAND into the sections' source-drain decoupling (up to 3.75 pF), the triple-push frequency still moved by 1.3% between 10 and 16 ns after the ramp while the tuning gates were within 3 mV of VTUNE. The feeds are now 200 ohm.

## Gates settled too slowly behind large blocks

With DC blocks of ten times their sections and 500 ohm gate feeds, the tuning gates reached 20 mV of VTUNE only about 11 ns after the ramp and kept moving the frequency after that. The blocks are now five times their sections, which costs about 3% of band ratio, and the gates settle within 6 ns.

## Harmonic levels read low over a drifting window

One DFT over a 7 ns window read the third harmonic up to 40% low, and failed the settled check, when the frequency drifted by 0.3% across the window. The wanted and unwanted harmonics are now the rms of 8-period segments, each taken at its own zero-crossing frequency.

## Self-heating drift in the first window

The npn13G2 thermal network has a time constant near 5 ns at Nx = 4 (3.3 kK/W and 1.6 pJ/K), and each HBT dissipates about 5 mW. The output still moved by about 1% between 10 and 14 ns after the ramp. The settled window now opens 12 ns after the event.

## Bands do not overlap

The port bench gives a ratio C_tp,max / C_pp,min of 1.88 at tt against 2.30 needed. The cores put about 115 fF on every port in both modes, a quarter of the triple-push total. The trade-off note (doc/band_ratio.md) finds no band section that closes the ratio within 60 mW of triple-push power. The overlap and main_typical rows stay pending with their figures.

## Triple-push rejection lost under mismatch

Without mismatch the triple-push rejection at tt is 22 to 24 dBc, with the second harmonic as the worst. Over the ten mismatch samples of the rejection bench it fell to 3.6 to 22.1 dBc, and one sample of ten met 15 dBc. The worst sample ran with its port amplitudes 18% apart and its port spacing 9 degrees off. Even a sample within 1 degree and 3.7% gave 11.9 dBc, because each port carries about 30 mV of second harmonic and little of it has to survive the cancellation at CN. No fix is in place. The row stays pending with its figures.
