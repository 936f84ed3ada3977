Level shifter notes
===================

Design
------

The level shifter (capspyk_ls) is a Wilson current mirror on vddl. A stack of two long nMOS gated by out
pulls the mirror node down, xmp3 then charges the level node at twice the stack current (xmp1 is twice
xmp2), and a stack gated by outb discharges it. Two inverters on vddl restore the level node and drive
spike. In both static states the mirror carries no current beyond leakage, because the loop ends once
the level node has settled.

Failures met
------------

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - No spike at slow with the stand-in driver of nMOS W 0.3 L 0.13 and pMOS W 0.6 L 0.13
     - Both devices carry well under 1 nA at ss, 0 C and 0.30 V, so out barely moved within a pulse.
     - The driver was resized to nMOS W 0.6 L 0.5 and pMOS W 4 L 0.25. The pMOS rise stays near
       120 ns at slow at any width, because its own drain junction grows with its current.
   * - Standby at fast of 2.9 nA with a stack of two L 2 devices
     - The mirror loop returns the stack leakage through xmp3, so the leakage was drawn twice.
     - The stack is now two L 3 devices, and xmp6 (an off pMOS) supplies most of the stack leakage
       at fast, which is negligible at slow.
   * - Level node slow to charge at slow
     - The gate of an L 0.5 pMOS in the first inverter and a wide outb stack loaded it with about 3 fF.
     - The first inverter is minimum size and xmp1 is twice xmp2.
   * - Input capacitance of 7 to 12 fF with L 4 input devices
     - The gate area of the out stack.
     - L 3 devices, which keep most of the on to off ratio.

Results
-------

Figures of the last runs of the level shifter testbench (ls). The corner ss, 0 C, vddn 0.30 V and
vddl 1.32 V was run once by editing the vddl parameter in a copy of the slow run deck.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - ss, vddl 1.32 V
   * - delay_rise_ns
     - 26.6
     - not valid
     - 10.6
     - not valid
   * - delay_fall_ns
     - 14.3
     - not valid
     - 5.8
     - not valid
   * - delay_held_ns
     - 24.0
     - 213
     - 10.6
     - 216
   * - edge_rise_ns
     - 0.79
     - 3.3
     - 0.62
     - 2.8
   * - edge_fall_ns
     - 0.25
     - 1.9
     - 0.13
     - 1.6
   * - pulses (4 expected)
     - 4
     - 2
     - 4
     - 2
   * - spike_high_pct
     - 100
     - not valid
     - 100
     - not valid
   * - i_standby_na
     - 0.073
     - 0.072
     - 1.50
     - 0.073
   * - i_high_na
     - 0.23
     - 0.061
     - 9.9
     - 0.073
   * - q_spike_fc
     - 32.7
     - not valid
     - 57.8
     - not valid
   * - c_in_ff
     - 5.5
     - 1.7
     - 8.7
     - 1.7
   * - meas_failed
     - 0
     - 4
     - 0
     - 4

delay_held_ns is the rising delay of a pulse on out that is held high. At slow the level shifter
answers about 210 ns after out crosses vddn/2, of which about 60 ns is the rest of the driver's rise.
The train of 150 ns pulses is therefore too short at slow, two of the four pulses are missed, and the
train figures at slow are not valid (meas_failed is not zero). The delay target of 150 ns at slow is
not met. A stack of two L 2 devices with xmp1 three times xmp2 met it (150 ns held, four pulses)
but drew 3.2 nA in standby at fast. The on to off ratio of the input stack (slow on at 0.30 V against
fast off) is near 8 at every length that keeps the out load small, so speed at slow and standby at
fast cannot both be met with the input charge that this topology needs.

The charge per spike at typical (33 fC) is mostly crowbar current of the first inverter while the
level node ramps. The input capacitance is the charge drawn from out over a rising edge and includes
the Miller charge of the mirror node. It is larger at fast because the long input devices invert.
