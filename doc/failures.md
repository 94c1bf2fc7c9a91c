# Design failures

Each note gives what was seen, the cause and the fix. Runs named here are scratch transients of the whole VCO at tt unless stated.

## First core did not oscillate

The first core used npn13G2 with Nx=1 at 1.8 mA and 31 fF base coupling. The tank rang down after the supply ramp. An AC run of the core alone gave only -6.7 mS differential conductance at 30 GHz. The Nx=1 device has 28.5 ohm of emitter resistance in the kit model, so its gm/IC at 1.8 mA is about 11 /V instead of 38 /V. The fix was Nx=4 (gm/IC near 20 /V at the same current) and 125 fF coupling, which gives -15.7 mS per core.

## Output power 20 dB low with CN tuned as a parallel tank

With the feed choke resonating CN in parallel at the output band, the third harmonic at OUT was -36.6 dBm in triple-push. CN then has a high impedance, so it only follows the port's own third-harmonic voltage, and the port capacitance (about 2 ohm at 100 GHz) shorts most of the harmonic current. The fix makes CN capacitive in the output band: a 200 pH choke, 30 fF of cap_cmim at CN and the buffer input series-resonate the branches' common-mode inductance, so the harmonic current flows into CN. A buffer of Nx=4 instead of Nx=2 added about 4 dB. Triple-push rose to about -17 dBm and push-push to about -14 dBm.

## Feed choke dropped 45 mV at DC

The first clover model put the choke loss in series. At 16 mA it dropped 45 mV from VDD to CN, which a real choke does not. The choke and bias-T losses are now parallel resistors.

## Timestep too small after the supply ramp

With reltol=1e-4 and self-heating on, three of four runs stopped about 1 ns after the ramp with 'timestep too small' in a core HBT. The same runs completed with reltol=1e-3, with selft=0, and with trapezoidal integration. We keep self-heating on and run every bench with `method=gear reltol=1e-3`.

## Varactor Q lost in one large device

A band section of one 48-finger device had a Q near 2 at 29 GHz. The kit RF model adds a fixed gate resistance to every device instance, so the bank must be built from repeated small cells. Cells of 4 fingers keep the most Q but made a 12 ns run of the whole VCO take five minutes. The bank now uses cells of 12 fingers, which halves the run time.

## Bands do not overlap

The device tables show a best C_tp,max / C_pp,min of 2.02 at a varactor Q of 4.5, against 2.30 needed. In the whole circuit the cores add about 80 fF per port in both modes instead of the 45 fF and 30 fF of the plan, so the ratio falls to about 1.6 and the bands are about 15 GHz apart. No fix is in place. The overlap and main-function rows stay pending with their figures (doc/band_ratio.md).
