# Control logic

The control logic is not built yet. This note holds the rules that its RTL and its testbench must follow, including those that came out of the design review after the architecture was fixed. The architecture's sequencer, band search, lock detector and register block stand as planned, with the changes below.

## Quadrature sign

- A wrong sign (qsign high) seen while locked goes to the oscillator restart sequence (osc_en low, then high with boost for 1 us) with its retry limit of three and quad_error, before any band search is started.
- locked is asserted only while the synchronised qsign is low.
- The testbench must cover a loop that locks, is flipped into the wrong mode, and ends either in the right sign and locked, or with quad_error asserted.

## Lock timeout

- The timeout after hold is released is 8 us plus LOCK_WINDOWS times the count window (256 clk cycles), so that a healthy loop is never reported as a calibration error for any LOCK_WINDOWS setting.
- The testbench must run LOCK_WINDOWS settings above 4, and 255.

## Loss of lock

- Loss of lock is declared when the count leaves the loss-of-lock tolerance, when qsign is high, or when phase_ok is low during a set number of consecutive count windows. Any low sample of phase_ok in a window latches that window as bad.
- The testbench must hold a loop 12 MHz off frequency at 8 GHz (an expected count of 511.2) and see locked fall and, with auto_recal set, a new search start.

## phase_ok

- phase_ok comes from the pfd and is high when, in the last reference cycle, no interval in which exactly one of UP and DN was high lasted longer than 300 ps. The reset overlap is excluded, so phase_ok stays high in lock at the slow corner.
