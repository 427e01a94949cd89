energy2b: reference charge of 2-bit arrays of cap_unit with ideal switches
* ---------------------------------------------------------------------------
* energy2b.sp    2-bit switching energy against the thesis's charge model
* ---------------------------------------------------------------------------
* The switches are ideal on purpose: only the charge equations are compared.
* Their 100 kohm keeps each edge a few nanoseconds long, so the integrated
* current is resolved; the charge drawn does not depend on it.
* Array A takes the MSB test and an up transition, B the MSB test and a
* conventional down transition, C the split array's MSB test and down
* transition. D, E and F charge one unit from its bottom plate, its top
* plate and both, which gives the unit and its two parasitics to ground.

.param vref={vdd}
.model ideal sw vt=0.5 vh=0.1 ron=100k roff=1e15

Vref vref 0 {vref}
Vsa vref ra 0
Vsb vref rb 0
Vsc vref rc 0
Vsd vref rd 0
Vse vref re 0
Vsf vref rf 0

* controls: ground switch off, then reference switch on, 10 ns apart
Vmsb_g  msb_g  0 pwl(0 1 1u 1 1.001u 0)
Vmsb_r  msb_r  0 pwl(0 0 1.01u 0 1.011u 1)
Vnext_g next_g 0 pwl(0 1 5u 1 5.001u 0)
Vnext_r next_r 0 pwl(0 0 5.01u 0 5.011u 1)
Vdrop_r drop_r 0 pwl(0 0 1.01u 0 1.011u 1 5u 1 5.001u 0)
Vdrop_g drop_g 0 pwl(0 1 1u 1 1.001u 0 5.01u 0 5.011u 1)

* conventional array A: C2 of two units, C1 and the terminating unit
XA2a ta a2 cap_unit
XA2b ta a2 cap_unit
XA1  ta a1 cap_unit
XAd  ta 0 cap_unit
SA2r a2 ra msb_r 0 ideal
SA2g a2 0 msb_g 0 ideal
SA1r a1 ra next_r 0 ideal
SA1g a1 0 next_g 0 ideal
RAt ta 0 1e15

* conventional array B: C2 falls back to ground as C1 rises
XB2a tb b2 cap_unit
XB2b tb b2 cap_unit
XB1  tb b1 cap_unit
XBd  tb 0 cap_unit
SB2r b2 rb drop_r 0 ideal
SB2g b2 0 drop_g 0 ideal
SB1r b1 rb next_r 0 ideal
SB1g b1 0 next_g 0 ideal
RBt tb 0 1e15

* split array C: main unit and its dummy, sub unit and its dummy; the
* down transition lowers the sub unit
XCm  tc cm cap_unit
XCmd tc 0 cap_unit
XCs  tc cs cap_unit
XCsd tc cd cap_unit
SCsr cs rc drop_r 0 ideal
SCsg cs 0 drop_g 0 ideal
SCdr cd rc msb_r 0 ideal
SCdg cd 0 msb_g 0 ideal
RCm cm 0 1
RCt tc 0 1e15

* one unit charged from its bottom plate, its top plate and both
XD   0 d cap_unit
SDr d rd msb_r 0 ideal
SDg d 0 msb_g 0 ideal
XE   e 0 cap_unit
SEr e re msb_r 0 ideal
SEg e 0 msb_g 0 ideal
XF   f f cap_unit
SFr f rf msb_r 0 ideal
SFg f 0 msb_g 0 ideal

.control
tran 0.1n 9u 0 0.5n uic
let ia = i(Vsa)
let ib = i(Vsb)
let ic = i(Vsc)
let id = i(Vsd)
let ie = i(Vse)
let if = i(Vsf)
meas tran q_msb integ ia from=0.5u to=4.5u
meas tran q_up integ ia from=4.5u to=8.5u
meas tran q_down integ ib from=4.5u to=8.5u
meas tran q_split_msb integ ic from=0.5u to=4.5u
meas tran q_split_down integ ic from=4.5u to=8.5u
meas tran q_bottom integ id from=0.5u to=4.5u
meas tran q_top integ ie from=0.5u to=4.5u
meas tran q_both integ if from=0.5u to=4.5u
let vref_v = v(vref)
meas tran v_ref find vref_v at=2u
echo "q_msb = $&q_msb" > energy2b.txt
echo "q_up = $&q_up" >> energy2b.txt
echo "q_down = $&q_down" >> energy2b.txt
echo "q_split_msb = $&q_split_msb" >> energy2b.txt
echo "q_split_down = $&q_split_down" >> energy2b.txt
echo "q_bottom = $&q_bottom" >> energy2b.txt
echo "q_top = $&q_top" >> energy2b.txt
echo "q_both = $&q_both" >> energy2b.txt
echo "v_ref = $&v_ref" >> energy2b.txt
.endc
.end
