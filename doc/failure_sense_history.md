# Sense amplifier offset that followed the previous read

The first schematic drove the NAND set-reset latch straight from the StrongARM outputs. The gate capacitance of a NAND input depends on the state of the other input, since the series device below it is either on or off, so the output that had to fall carried a load that depended on the bit already stored. On nominal tt models the bisection found +41 mV of offset after a stored 0 and -41 mV after a stored 1.

Each StrongARM output now drives a sg13g2_buf_1, and the buffers drive the latch. Both buffers sit in the same state during precharge whatever the latch holds, so the two outputs see the same load. The nominal offset is now within the 0.05 mV resolution of the search after either stored value. The sense_offset bench still presets Q to 0 before every decision, so that its history is fixed.
