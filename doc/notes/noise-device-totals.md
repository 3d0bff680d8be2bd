# Per-device noise totals of ngspice

The first `noise` bench read ngspice's integrated noise plot and added up each
block's devices. The switch alone came to 76.6 mV rms against a whole-channel
total of 352.5 uV (tt, 1 kHz to 20 GHz, extracted nic, 2026-12-24), and one
switch device (XM30) to 75.5 mV.

## Cause

ngspice 45 gives every device a total in the integrated plot
(`onoise_total_<device>`), and for the kit's OSDI devices (PSP and r3_cmc)
these disagree with the same run's spectral densities. The densities are
consistent: at 10 kHz, 1 MHz, 100 MHz, 1 GHz and 10 GHz the root sum of
squares of the device densities equals `onoise_spectrum`. XM30's own density
is 2.85 nV/sqrt(Hz) up to about 30 MHz, which integrates to about 90 uV, not
75 mV. The overall `onoise_total` agrees with the integral of
`onoise_spectrum` (353.1 uV against 352.5 uV).

## Fix

The bench writes the spectral densities (`spectrum.raw`) and ngspice's
integrated plot (`noise.raw`), and meas/noise.tcl integrates every device's
density itself. It fails when its own total and ngspice's `onoise_total`
differ by more than 2 %. The rsil resistors then give 21.5 uV of the 353.1 uV
at tt, and the neutraliser 341.1 uV.
