Stability design notes
======================

The four-port stability testbench places its ports on the driver bases and the output collectors,
with both baluns left open, and judges K and mu from 1 to 120 GHz in differential and common
mode at codes 0 and 31. Figures below are from the schematic at tt, code 31, unless stated.

Common mode was unstable
------------------------

The pseudo-differential stages have no common-mode rejection, and the cross-coupled neutralization
adds to the collector-base capacitance in common mode instead of cancelling it. Every centre tap
carries only common-mode current, so the common-mode load of each stage is set by its centre-tap
network. On the first schematic the common mode had K of -0.48 and mu of -0.71 (both at 19 GHz).
Three resonances were found:

- The 30 pH feeds against the centre-tap decoupling (1.35 pF) resonate near 25 GHz. Below that the
  driver's common-mode collector load is inductive, which with the doubled feedback capacitance
  gives a negative input resistance at the driver bases (about -0.8 ohm at 19 GHz).
- The supply decoupling (2.4 pF) and the 5 pH emitter return form a parallel resonance on vss_core
  at 46 GHz. Both stages return their common-mode current through vss_core, so it couples them.
- The 50 ohm termination of the input balun centre tap was too high to load the driver bases in
  common mode.

The fix damps each of these with kit devices at the top level, so the leaf cells are unchanged:

.. list-table::
   :header-rows: 1

   * - Instance
     - Change
     - DC cost
   * - xr_vcc
     - 1.5 ohm (rppd 130 x 0.5 um) in series with the supply decoupling
     - none
   * - xr_is_pct, xr_out_pct
     - 5 ohm (rppd 40 x 0.5 um) in series with each collector centre-tap decoupling
     - none
   * - xr_drv_ct
     - driver base centre-tap resistor cut from 50 to 10 ohm (rppd 20 x 0.5 um)
     - 0.1 mV at the driver's base current

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Common-mode K, mu (worst, GHz)
     - Bands with mu below 1.1 (GHz)
   * - none
     - -0.48 (19), -0.71 (19)
     - 17-34, 45-50, 62-75, 82-120
   * - 5 ohm in series with the decoupling of is_pct alone
     - -0.49 (28), -0.15 (23)
     - 20-50, 80-108
   * - 5 ohm in series with the decoupling of out_pct alone
     - -0.01 (106), -0.66 (18)
     - 18-20, 38-43, 66-120
   * - 15 ohm at is_pct, out_pct, is_sct or vb_drv_ct alone
     - -1.7 to -0.6
     - moved between bands, no single tap fixes it
   * - ideal 3 ohm to ground through 100 pF at all four centre taps (probe only)
     - 0.55 (46), 0.77 (46)
     - 44-49, which 1 to 10 ohm at any one tap does not move
   * - 1.5 ohm in series with the supply decoupling
     - -0.87 (19), -0.94 (19)
     - 17-29, 58-70, 86-120
   * - as above, and 5 ohm in series with the decoupling of is_pct and out_pct
     - -0.03 (34), -0.11 (32)
     - 24-46, the driver bases at -0.1 - 8.6j ohm in common mode
   * - as above, and 10 ohm instead of 50 ohm at the input balun centre tap
     - 1.92 (43), 1.14 (1)
     - none
