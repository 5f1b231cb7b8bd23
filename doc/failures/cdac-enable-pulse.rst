A wrong-way enable pulse reached the CDAC
=========================================

dac_par and dac_anti are each formed from connect and the previous decision, which switch on
the same edge, so the enable that was right in the previous conversion can pulse for tens of
picoseconds. The cdac_glitch testbench (``signoff sim signoff/mitral_beam.toml cdac_glitch
--corner typical``, schematic) on the CDAC without filters moved single residues as follows.

.. list-table:: Move of each bit's residue, pattern 0, typical (LSB)
   :header-rows: 1

   * - Pulse
     - bit 6
     - bit 3
     - bit 2
     - bit 1
     - bit 0
   * - 0.1 ns
     - 0.004
     - 1.958
     - -1.771
     - 0.927
     - -0.574
   * - 0.2 ns
     - -0.747
     - 6.257
     - -4.135
     - 1.865
     - -1.202
   * - 0.3 ns
     - -26.755
     - 11.310
     - -7.686
     - 3.667
     - -2.067

The control buffers (two minimum inverters) passed any pulse of about 0.1 ns or more, and a
boot gate that conducts for that long shares a good part of the bit's charge the wrong way.
Every control input of mb_cdac now passes a minimum-pulse filter, which blocks pulses of up
to about 0.35 ns at fast_hot. The same testbench then gives 0.0052, 0.0024 and 0.0050 LSB at
typical, slow_cold and fast_hot.
