Cieda is a multiplying DLL clock generator, to be placed beside each block of a system on chip
that needs a fast clock. It takes a 0.6 to 1.2 GHz reference and gives a 2.4 to 4.8 GHz clock
(4x) and two quadrature 2x clocks by triggered edge combining, on ASAP7 low-threshold FinFETs at
0.7 V +/- 5 % from -40 to 125 C. It follows the triggered edge-combining clock generator of "A
0.12GHz-1.4GHz DLL-based Clock Generator with a Multiplied 4-phase Clock Using a 0.18 um CMOS
Process" (Chi, Lee, Sim and Park): a reference DLL with an extra detector for coarse lock
(section II), edge combiners with trigger latches (section II, Fig. 6) and a static XOR (Fig. 8).

It is a pre-layout design on the kit's predictive models. Every analog block is a hand-written
transistor circuit (leaf cells in xschem); the control logic is synthesisable SystemVerilog,
taken through the kit's stock OpenROAD flow. Resistors and capacitors are ideal with a 20 %
spread over corners, every local net carries 0.15 fF, and mismatch is a 15 mV sigma threshold
offset per device instance.

## Block diagram

```
 ref -+->[D_in]-tap0->[S1]-tap1-> ... ->[S8]-tap8->[D_ld]-tap9     every stage: vctl pbias band[2:0]
      +->[div4]-> clk_l ->[cieda_ctrl]-> vctl_rst coarse_en fine_en arm band icp ; status
      +->[refdet]-> ref_ok (asynchronous reset of the logic)
 tap0,tap8 (tap4 retimes en) -> [pfd] ---- up/dn --+
 tap0..tap9 coarse, windows, harmonic -> [cdet] -dnc-+-> [cpump] -> vctl -> [lpf] ; [vwin] -> vhi vlo vih vil
 vctl -> [bias] -> pbias, iref                           ^ icp[1:0]      ^ vctl_rst
 taps 0,2,4,6 -> [ecomb A] -- c2i --+
 taps 1,3,5,7 -> [ecomb B] -- c2q --+-> [xor2s] -> [obuf] -> clk4x (10 fF load)
```

The delay line has an input dummy (D_in), eight active stages of T/8 from tap 0 to tap 8 and a
load dummy (D_ld); each stage is two current-starved inverters with a 3-bit switched capacitor
bank (8 bands, band 0 fastest). The phase detector locks tap 8 to the next reference edge, the
coarse detector brings the line there from the shortest delay, and the pump's current is set per
band so that the loop's bandwidth stays at or below a twentieth of the reference. Combiner A
toggles on the rises of taps 0, 2, 4 and 6, combiner B on taps 1, 3, 5 and 7; both wait for the
trigger (arm) and start in quadrature, and their XOR gives the 4x clock.
