*=====================================================================
* macro.inc  whole macro with the controller on transistors
*=====================================================================
.include spice/modulator.sp
.include spice/namib_sense.sp
.include spice/namib_ctrl.sp

*--- supplies and clock ----------------------------------------------
* vdda and vddd are separate sources, so that each supply pin's current can be read.
vdda  vdda  0  {vdd}
vddd  vddd  0  {vddd}
vclk  clk   0  pulse(0 {vddd} 0.78125u 5n 5n 0.77625u 1.5625u)  ; 640 kHz

*--- macro -----------------------------------------------------------
* pd is the deck's own.
xdut vdda vddd 0 clk pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 krange valid busy namib_sense
