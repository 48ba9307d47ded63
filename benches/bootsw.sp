bootsw block bench: on-resistance and oxide stress over the input range, driven by the clock generator
.include cir/bootsw.spice
.include cir/clkgen.spice
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clks clk 50
vrst rst 0 0
xclk clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen

* other switches on the phases
cl1 p1d 0 130f
cl2 p1db 0 130f

* input from 50 ohm, a 10 uA test current from the output on Cs1
vin vins 0 0.6
rin vins vin 50
xdut vin vout p1d p1db vdd 0 bootsw
xcs vout 0 cap_cmim w=18.2u l=18.2u
iout vout 0 10u

.control
let vlist = vector(3)
let vlist[0] = 0.35
let vlist[1] = 0.6
let vlist[2] = 0.85
let ron = vector(3)
let ox_xms = vector(3)
let ox_xm1 = vector(3)
let ox_xm2 = vector(3)
let ox_xm3 = vector(3)
let ox_xm4 = vector(3)
let ox_xm5 = vector(3)
let ox_xm6 = vector(3)
let ox_xmt = vector(3)
let ox_xm7 = vector(3)
let k = 0
while k < 3
  alter vin dc = vlist[k]
  tran 0.1n 160n
  * end of the third phi1, settled with the test current
  meas tran vi find v(vin) at=128n
  meas tran vo find v(vout) at=128n
  let ron[k] = (vi - vo)/10u
  * worst |vgs| and |vgd| of each device after the first cycle
  let late = time gt 55n
  let a = vecmax(late*abs(v(xdut.g) - v(vin)))
  let b = vecmax(late*abs(v(xdut.g) - v(vout)))
  let ox_xms[k] = max(a, b)
  let a = vecmax(late*abs(v(p1db) - 0))
  let b = vecmax(late*abs(v(p1db) - v(xdut.cbn)))
  let ox_xm1[k] = max(a, b)
  let a = vecmax(late*abs(v(xdut.g) - v(vdd)))
  let b = vecmax(late*abs(v(xdut.g) - v(xdut.cbp)))
  let ox_xm2[k] = max(a, b)
  let a = vecmax(late*abs(v(xdut.gx) - v(xdut.cbp)))
  let b = vecmax(late*abs(v(xdut.gx) - v(xdut.g)))
  let ox_xm3[k] = max(a, b)
  let a = vecmax(late*abs(v(xdut.g) - v(vin)))
  let b = vecmax(late*abs(v(xdut.g) - v(xdut.cbn)))
  let ox_xm4[k] = max(a, b)
  let a = vecmax(late*abs(v(p1d) - v(xdut.cbn)))
  let b = vecmax(late*abs(v(p1d) - v(xdut.gx)))
  let ox_xm5[k] = max(a, b)
  let a = vecmax(late*abs(v(p1d) - v(vdd)))
  let b = vecmax(late*abs(v(p1d) - v(xdut.gx)))
  let ox_xm6[k] = max(a, b)
  let a = vecmax(late*abs(v(vdd) - v(xdut.gt)))
  let b = vecmax(late*abs(v(vdd) - v(xdut.g)))
  let ox_xmt[k] = max(a, b)
  let a = vecmax(late*abs(v(p1db) - 0))
  let b = vecmax(late*abs(v(p1db) - v(xdut.gt)))
  let ox_xm7[k] = max(a, b)
  let k = k + 1
end
let ron_035 = ron[0]
let ron_060 = ron[1]
let ron_085 = ron[2]
let ron_max_ohm = vecmax(ron)
echo "ron_035_ohm = $&ron_035"
echo "ron_060_ohm = $&ron_060"
echo "ron_085_ohm = $&ron_085"
echo "ron_max_ohm = $&ron_max_ohm"
let w_xms = vecmax(ox_xms)
echo "ox_xms_v = $&w_xms"
let w_xm1 = vecmax(ox_xm1)
echo "ox_xm1_v = $&w_xm1"
let w_xm2 = vecmax(ox_xm2)
echo "ox_xm2_v = $&w_xm2"
let w_xm3 = vecmax(ox_xm3)
echo "ox_xm3_v = $&w_xm3"
let w_xm4 = vecmax(ox_xm4)
echo "ox_xm4_v = $&w_xm4"
let w_xm5 = vecmax(ox_xm5)
echo "ox_xm5_v = $&w_xm5"
let w_xm6 = vecmax(ox_xm6)
echo "ox_xm6_v = $&w_xm6"
let w_xmt = vecmax(ox_xmt)
echo "ox_xmt_v = $&w_xmt"
let w_xm7 = vecmax(ox_xm7)
echo "ox_xm7_v = $&w_xm7"
let oxide_max = vecmax(ox_xms)
let oxide_max = max(oxide_max, vecmax(ox_xm1))
let oxide_max = max(oxide_max, vecmax(ox_xm2))
let oxide_max = max(oxide_max, vecmax(ox_xm3))
let oxide_max = max(oxide_max, vecmax(ox_xm4))
let oxide_max = max(oxide_max, vecmax(ox_xm5))
let oxide_max = max(oxide_max, vecmax(ox_xm6))
let oxide_max = max(oxide_max, vecmax(ox_xmt))
let oxide_max = max(oxide_max, vecmax(ox_xm7))
let oxide_excess = 1000*(oxide_max - v(vdd)[0])
let oxide_ratio = oxide_max/v(vdd)[0]
echo "oxide_max_v = $&oxide_max"
echo "oxide_excess_mv = $&oxide_excess"
echo "oxide_over_vdd = $&oxide_ratio"
.endc
.end
