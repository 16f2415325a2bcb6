# rx_sa bench: input capacitance from `meas ... integ` was wrong at ff

## What failed
The bench measures the sampler's input capacitance from a slow common-mode or differential ramp
on ideal sources: charge over an integer number of clock periods divided by the voltage step (the
periodic kickback charge cancels). First done with `meas tran ... integ i(vsrc)`. At tt and ss the
figures looked plausible, but at ff the same deck gave -0.14 fF (reset phase, common-mode ramp on
inn) and 3.09 fF (evaluation phase, differential ramp on inn), where a deck with only that one
sampler gave 0.27 and 1.79 fF.

## Cause (probable; not isolated further)
The signal charge (about 1.5 fF x 50 mV = 0.08 fC) is small beside the kickback charge that goes in
and out every period (a few tenths of a fC in spikes of a few ps). `integ` integrates the source
current over the simulator's time points with the trapezoid rule; where the
simulator's own integration step differs from a trapezoid (its first steps after a breakpoint, and
the full bench has many: PWL corners of the data sources, PULSE corners), the trapezoid sum of the
current is not the charge the integrator booked. The error per
spike is a small fraction of the kickback charge, but summed over a few periods it is of the order
of the signal charge.

## Fix
Charge meters: a unity current-controlled current source copies the meter's current into an ideal
capacitor (`F qm 0 vsrc 1`, `C qm 0 10f`, 1 Tohm to ground for the DC point), so v(qm) holds the
charge with the simulator's own bookkeeping at every step. In the single-sampler deck at ff the
meter and the trapezoid sum agree within 0.02..0.07 fF; the bench now reads the input charge, the
clk pin charge and the supply charge (energy) from such meters.
