* fixture: what every system bench puts around the macro (.included by the decks)
* - supplies VDDA = {vdd_hv} and VDDD = {vdd} (the corner's), VSS = 0, each ramped from zero in 1 us,
*   starting at tsa (VDDA) and tsd (VDDD): the benches start from all-zero (tran ... uic), since the
*   self-biased loop and the latches have no unique operating point (an .op can land on the dead state
*   or fail); the ramp is a power-up, in either supply order
* - the shunt: 10 mOhm metal with tc1 = 0.00335/K about 27 C (ngspice's tnom), its low end at the
*   common-mode source VCM (0-0.2 V: vcm, stepping to vcm2 at tcm), the current forced by ISH
*   (positive: INP above INN); the macro's INP and INN are its Kelvin taps. The deck sets the current
*   with .param ish (A) or its own source.
* - the clock: a {vdd} square wave through 1 kOhm, with 1 pF to VSS at the pin (architecture section 3)
* Parameters the deck sets before including: tsa, tsd, vcm, vcm2, tcm, tck (clock period), ish if used.
vdda VDDA 0 pwl(0 0 {tsa+1n} 0 {tsa+1u} {vdd_hv})
vddd VDDD 0 pwl(0 0 {tsd+1n} 0 {tsd+1u} {vdd})
rsh SHP SHN r=0.01 tc1=0.00335
vcm SHN 0 pwl(0 {vcm} {tcm} {vcm} {tcm+50n} {vcm2})
rinp SHP INP 1
rinn SHN INN 1
vclks CLKS 0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2-1n} {tck})
rclk CLKS CLK 1k
cclk CLK 0 1p
