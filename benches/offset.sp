Comparator input offset with both real source impedances, one mismatch sample

.include spice/sense_rc.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_src 0 0.3
Rref vref_src vref 100

* CONTROLLER OUTPUTS
Ven en_src 0 {vdd}
Vsel sel1_src 0 {vdd}
* Corners on the strobe's high level every 0.5 ns through the decision hold the time step there.
* Left to the step control alone the step grows to 2 ns in the regeneration and the trip moves by 0.6 mV.
Vstb strobe_src 0 pwl(0 0 2u 0
+ 2.0010u {vdd} 2.0015u {vdd} 2.0020u {vdd} 2.0025u {vdd} 2.0030u {vdd} 2.0035u {vdd}
+ 2.0040u {vdd} 2.0045u {vdd} 2.0050u {vdd} 2.0055u {vdd} 2.0060u {vdd} 2.0065u {vdd}
+ 2.0070u {vdd} 2.0075u {vdd} 2.0080u {vdd} 2.0085u {vdd} 2.0090u {vdd} 2.0095u {vdd}
+ 2.0100u {vdd} 2.0105u {vdd} 2.0110u {vdd} 2.0115u {vdd} 2.0120u {vdd} 2.0125u {vdd}
+ 2.0130u {vdd}
+ 2.02u {vdd} 2.5u {vdd} 2.501u 0 2.502u 0 2.504u 0 2.508u 0 2.515u 0 3u 0 r=2u)
Ren en_src en 1k
Rsel sel1_src sel1 1k
Rstb strobe_src strobe 1k
Rlow sel_low 0 1k

* PIN RAMP
* The pin rises 0.2 mV a strobe from 25 mV below the 160 mV tap to 25 mV above it.
Vpin pin_src 0 pwl(0 0.135 3u 0.135 253u 0.185)
Rpin pin_src pin 5k
Cpin pin 0 200p

* DUT
Xladder vref en sel_low sel1 sel_low tap vdd 0 ladder
Xsense pin inm 0 sense_rc
Xcmp tap inm strobe out vdd 0 comparator
Cout out 0 5f ; controller input and wire, estimated

.control
save v(pin) v(tap) v(out) v(strobe) v(vdd)
* Past the first strobe the run stops once out has fallen through the flip, the last point
* that the measures below read (four samples gave the offsets of a full run in half the time).
stop when time > 3u when v(out) < 0.1
tran 10n 256u 0 20n

* The flip is the first 1 to 0 step of out. Strobe k fired at 2 us + k us, and the trip lies
* between the pin voltages sampled just before strobes k-1 and k.
meas tran vddv find v(vdd) at=1u
let half = vddv/2
meas tran tflip when v(out)=$&half fall=1 from=2.1u
let k = floor((tflip - 2.0005u)/1u)
let tk = 2u + k*1u - 2n
let tkm = tk - 1u
meas tran vin_k find v(pin) at=$&tk
meas tran vin_km find v(pin) at=$&tkm
meas tran vtap_k find v(tap) at=$&tk
if k < 2
  echo "offset out of range, first strobe already flipped"
  quit 1
end
let offset_mv = 1000*((vin_k + vin_km)/2 - vtap_k)
print offset_mv
.endc
.end
