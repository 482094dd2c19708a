* SUPPLIES AND REFERENCES
* VDDA comes up first, with the references and the input.
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.1u 0 0.6u {vddd})
vcm_source vcm_s 0 pwl(0 0 0.5u 1.5)
rcm vcm_s vcm 100
ccm vcm 0 1n
vref_source vref_s 0 pwl(0 0 0.5u 1.0)
rref vref_s vref 100
cref vref 0 1n
vin_source vin_s 0 pwl(0 0 0.5u {1.5 + vdiff})
rin vin_s vin 1k
ibias_source 0 ibias pwl(0 0 0.5u 10u)
rbias 0 ibias 10meg

* AOUT LOAD
* 10 pF and 100 kohm to a mid-rail of the load's own, never to the VCM pin
vaout_return aout_return 0 pwl(0 0 0.5u 1.5)
raout aout aout_return 100k
caout aout 0 10p

* LOGIC INPUTS
* CLK rises at every whole microsecond; START is taken at 1 us and DONE rises at 11 us.
vclk clk 0 pulse(0 {vddd} 0.999u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 0.7u 0 0.702u {vddd})
vstart start 0 pwl(0 0 0.75u 0 0.752u {vddd} 1.75u {vddd} 1.752u 0)
vxs x_sign 0 pwl(0 0 0.6u {xneg * vddd})
vx3 x3 0 pwl(0 0 0.6u {(floor(xmag / 8) - 2 * floor(xmag / 16)) * vddd})
vx2 x2 0 pwl(0 0 0.6u {(floor(xmag / 4) - 2 * floor(xmag / 8)) * vddd})
vx1 x1 0 pwl(0 0 0.6u {(floor(xmag / 2) - 2 * floor(xmag / 4)) * vddd})
vx0 x0 0 pwl(0 0 0.6u {(xmag - 2 * floor(xmag / 2)) * vddd})
vy3 y3 0 pwl(0 0 0.6u {(floor(ymag / 8) - 2 * floor(ymag / 16)) * vddd})
vy2 y2 0 pwl(0 0 0.6u {(floor(ymag / 4) - 2 * floor(ymag / 8)) * vddd})
vy1 y1 0 pwl(0 0 0.6u {(floor(ymag / 2) - 2 * floor(ymag / 4)) * vddd})
vy0 y0 0 pwl(0 0 0.6u {(ymag - 2 * floor(ymag / 2)) * vddd})

* CONVERTER
xlogic clk rst_n start x_sign x3 x2 x1 x0 y3 y2 y1 y0 dec
+ z_sign z6 z5 z4 z3 z2 z1 z0 done err
+ res zf hold cc clamp xt3 xt2 xt1 xt0 yt3 yt2 yt1
+ yt0 xi3 xi2 xi1 xi0 yo3 yo2 yo1 yo0 zm7 zm6 zm5
+ zm4 zm3 zm2 zm1 zm0 fo store sp2 sp1 hpos hneg albite_logic
xcore vdda vddd 0 vin vcm vref ibias dec aout
+ res zf hold cc clamp xt3 xt2 xt1 xt0 yt3 yt2 yt1
+ yt0 xi3 xi2 xi1 xi0 yo3 yo2 yo1 yo0 zm7 zm6 zm5
+ zm4 zm3 zm2 zm1 zm0 fo store sp2 sp1 hpos hneg albite_core
