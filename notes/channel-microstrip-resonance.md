# ch_line3mm: a line over one plane lost too little at 6 GHz

**What.** The first cross-section was a 1.0 um x 1.0 um copper line over a single ground plane
(dielectric height 0.5 to 1.5 um). With 60 to 75 ohm of series resistance its loss at 6 GHz,
taken as the locked definition (40 ohm source, 50 ohm end, against DC), was only 0.7 to 1.5 dB
against the 2.50 dB target, and R/(omega L) at 6 GHz was just 1.05 to 1.25.

**Cause.** Over one plane the line's inductance (about 0.3 to 0.45 nH/mm, plus internal inductance)
made omega L at 6 GHz almost as large as R. With about 0.6 pF of line capacitance the line's L-C
resonance fell close to 6 GHz and lifted the response there; the low-impedance ends damp it only in
part. The line was not RC-dominant enough to reach the loss with the allowed resistance.

**Fix.** A symmetric stripline: the same strip between two ground planes, 0.48 um from each. The
second plane roughly halves the external inductance (0.146 nH/mm) and adds capacitance (302 fF/mm
self), so the loss is 2.49 dB at tt with 60 ohm and R/(omega L) at 6 GHz is 1.70.
