Savtx source array alone: the 128 drain currents with ideal row bias and every drain held

* SUPPLY AND IDEAL BIAS
* Each corner gives its own bias, read from the manifold in a static run of the whole DAC.
vdda vdda 0 {vdd}
vbp vbp 0 {vbp}
vbc vbc 0 {vbc}
vhold hold 0 {vhold}

* ARRAY AND DRAIN SENSES
.include $ROOT/bench/srcarray_drains.inc

.control
set num_threads=1
op

let k = 0
set senses = ( )
while k < 127
  set senses = ( $senses i(vs$&k) )
  let k = k + 1
end
set senses = ( $senses i(vsdum) )

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata srcarray.txt $senses
.endc
.end
