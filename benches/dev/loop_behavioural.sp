* runtilesynth behavioural development loop (not part of the IP)
.param vdd=1.2 f0=960e6 kvco=300e6 vlock=0.6 icp=50u ilsb={icp/64}
.param tstart=100n trel={tstart + 2n - 21/960e6}
.option method=trap

vdd vdd 0 {vdd}

* RING AS A PHASE INTEGRATOR
* v(ph) counts cycles; the 1 F capacitor integrates the frequency
cph ph 0 1
bph 0 ph i = {f0} + {kvco}*(v(vctrl) - {vlock})
bvco vco 0 v = {vdd}/2*(1 + tanh(8*sin(2*pi*v(ph))))

* REFERENCE AND RESET
vref ref 0 pulse(0 {vdd} {tstart - 50p} 100p 100p 9.9n 20n)
vrstn rstn 0 pwl(0 0 {trel} 0 {trel + 50p} {vdd})

* DIVIDER, PHASE DETECTOR AND LOGIC IN COSIMULATION
ain [vco ref rstn] [dvco dref drstn] to_logic
.model to_logic adc_bridge(in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=1p fall_delay=1p)
alogic [dvco dref drstn] [dsign dc0 dc1 dc2 dc3 dc4 dc5 dc6 ddn dup] behavioural
.model behavioural d_cosim simulation="ivlng" sim_args=["behavioural_loop"] delay=1p
aout [dsign dc0 dc1 dc2 dc3 dc4 dc5 dc6 ddn dup] [sign c0 c1 c2 c3 c4 c5 c6 dn up] from_logic
.model from_logic dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* PUMP AND DAC
* a positive code sinks from vcp while the pulse lasts
bpump 0 vcp i = {icp}*(v(up) - v(dn))
bdac 0 dacnode i = -{ilsb}*(8*(v(c0) + v(c1) + v(c2) + v(c3)) + 4*v(c4) + 2*v(c5) + v(c6))*(1 - 2*v(sign))
vdac dacnode vcp 0

* FILTER
c2 vcp 0 2.2p
r1 vcp n1 10.8k
c1 n1 0 53p
r3 vcp vctrl 17k
c3 vctrl 0 0.55p
.ic v(vcp)={vlock} v(n1)={vlock} v(vctrl)={vlock} v(ph)=0

.tran 20p 2.61u 0 20p
.control
set num_threads=1
run
wrdata loop_behavioural.dat v(vco) v(ref) v(up) v(dn) v(vctrl) v(ph) i(vdac)
meas tran ph1 find v(ph) at=1.6u
meas tran ph2 find v(ph) at=2.6u
let f_mean = (ph2 - ph1)/1u
let lock_ppm = (f_mean/960e6 - 1)*1e6
print f_mean lock_ppm
.endc
.end
