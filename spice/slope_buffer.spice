* ------------------------------------------------------------------
* slope_buffer.spice   top level of the slope-buffer amplifier
* ------------------------------------------------------------------

.subckt slope_buffer VDD VSS DVDD EN INP INN OUT

* bias, enable level shifter and power-down switches
xbias  VDD VSS DVDD EN NB PB EN_H ENB_H   sb_bias

* input pair, Lee load, followers, second stage
xcore  VDD VSS INP INN NB N1A X           sb_core

* string and push-pull followers
xout   VDD VSS X   OUT NB EN_H ENB_H      sb_output

* Miller capacitor and series resistor from X back to the N1A Lee node
xcomp  X   N1A VSS                        sb_comp

.ends slope_buffer
