Sampler dummy couples through its full gate capacitance
=======================================================

The half-size dummy (sg13_hv_pmos w=26u l=0.5u, n-well on hold) is never in
depletion. In track its gate sits at vddq above a well at the hold level, so it is
accumulated and puts its whole oxide capacitance (54 fF at tt, operating point of the
tracking bench) on hold. In hold it is inverted, and the same capacitance ties hold
to the dummy gate.

Two failures follow, both on the schematic:

- The hold node in track is about 240 fF rather than 185 fF, so the tracking bench
  gives bw_ghz = 0.99 at tt, 0.85 at slow_cold and 1.04 at fast_hot.
- The full vddq swing of the dummy gate reaches hold through that capacitance, so
  the droop bench at fast_hot holds 0.45 V for a 1.08 V rail (a pedestal near
  -625 mV) instead of cancelling the switch charge.

No fix is in place yet. The dummy gate swing, the dummy size and the dummy well
connection must be chosen together, and the pedestal rerun at every corner.
