# ledgersense design failures

Each note below records a failure met while building the first cut, with its
cause and the fix that the circuit, bench or model now carries. Every figure
is from the schematic, read from `signoff sim signoff/ledgersense.toml BENCH`
at the corner named, unless the note names another run.

## F1 Tap switch leaks with its gate at VSSA

The gain bench's leakage case (gain 4, ff_hot, V_cm -0.2 V, negative full
scale) read a gain error of about 6% (gain bench, ff_hot). Each off tap switch was a single NMOS
with its gate at VSSA. With the unselected taps near -0.4 V it sat at a
positive Vgs close to the hot, fast threshold and leaked about 0.1 uA into
the selected gate node, which shifted the OTA input.

## F2 Tap switch leaks with its gate on its tap

Tying each off gate to its own tap removed the leak from the taps below the
gate node but opened one from every tap above it, so the leakage case still
failed. The fix is a T-switch: each tap reaches its gate through two 1u/5u
halves, and an off half holds its gate on its own outer terminal through a
long clamp. Whichever way the voltage points, the half facing the lower
terminal sits at Vgs = 0. The leakage case now reads 0.057% at ff_hot (gain bench).

## F3 Operating point fails at ff_hot

The operating point of the whole circuit failed at ff_hot, or fell back to a
transient operating point that took 20 to 50 s. The benches now set
nodesets on the rail follower, the bias lines and the OTA's inner nodes
(benches/bench_common.inc), and the configuration adds rshunt = 1e12. In the mismatch run at ff_hot, gmin and
source stepping still failed in about half of the samples, and the
transient fallback stopped with "timestep too small" at its default 100 ns
step. In the two samples tried, replacing the rail follower with an ideal
source let Newton converge directly, so the follower's loop is the likely
hard part. The transient fallback now steps at 10 ns for 30 us (optran in
signoff/ledgersense.toml), and all 90 runs of each mismatch bench converge.

## F4 A DC sweep returns rows of zeros

With the transient fallback set to ramp the supplies, a DC sweep that needed
it at one point wrote zeros for that point and every later one, with no
error. The CMRR figure was then read from one good point and zeros, and
gave 53 to 65 dB in 12 of 30 samples (cmrr bench, ff_hot, 30 samples), 8 of
them below 60 dB. Supply ramping is now off, and the measurement script fails any sweep or operating point whose REF
source node does not read 1.2 V. Both sweeps of the cmrr bench and the
headroom point of the offset bench start at V_cm = 0 V and walk to -0.2 V.

## F5 Noise deck fails its operating point at ff_hot

With two lone rppd strips in the noise deck, one of them held at 1 V to read
its resistance, the joint operating point went to NaN at ff_hot, although
each strip alone converged. The strip's resistance is now read from a
one-point AC run, and the second strip is gone.

## F6 Every SCK edge clocked twice

The controller's input bridges first had separate low and high thresholds.
adc_bridge gives UNKNOWN between them, and the RTL saw a rising edge into
and out of that state, so every SCK edge clocked the shift register twice.
The inputs now use one threshold at half of VDDD.

## F7 Reset held from time zero never resets

d_cosim sets every RTL input to 0 before the first event, so an RST_N held
low from time zero gave the asynchronous resets no edge and the outputs
stayed unknown. The wrapper holds RST_N and SEN high for the first 2 ns and
then hands them to their pins.
