driver model rising and falling edge into 20 pF at one code, with the stimulus of core_edge

.param ncode = 4
.param pcode = 5
.param nbit0 = {ncode - 2*floor(ncode/2)}
.param nbit1 = {floor(ncode/2) - 2*floor(ncode/4)}
.param nbit2 = {floor(ncode/4)}
.param pbit0 = {pcode - 2*floor(pcode/2)}
.param pbit1 = {floor(pcode/2) - 2*floor(pcode/4)}
.param pbit2 = {floor(pcode/4)}

* the fitted .model card jarrah_driver_fit, written by the model bench into its run folder
.include driver_model.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

ndriver din ncode0 ncode1 ncode2 pcode0 pcode1 pcode2 pad vdd vddio 0 jarrah_driver_fit
cpad pad 0 20p

vdata data 0 pulse(0 {vdd} 5n 100p 100p 25n 200n)
rdata data din 100
vncode0 ncode_in0 0 {nbit0*vdd}
vncode1 ncode_in1 0 {nbit1*vdd}
vncode2 ncode_in2 0 {nbit2*vdd}
vpcode0 pcode_in0 0 {pbit0*vdd}
vpcode1 pcode_in1 0 {pbit1*vdd}
vpcode2 pcode_in2 0 {pbit2*vdd}
rn0 ncode_in0 ncode0 1k
rn1 ncode_in1 ncode1 1k
rn2 ncode_in2 ncode2 1k
rp0 pcode_in0 pcode0 1k
rp1 pcode_in1 pcode1 1k
rp2 pcode_in2 pcode2 1k

.control
set num_threads=1
save v(pad) v(din) v(vdd) v(vddio)
tran 20p 50n
write model_edge.raw
.endc

.end
