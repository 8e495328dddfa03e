FunnelFilter integrator_out settling after steps of both signs and from a mid-level output, ADC load reset every cycle
* Each case brings the output near its level for v2from, then changes the differential V2 to v2to in the sample
* phase before the measured amplify phase, as settle_out does:
*   rise  -0.258 to +0.258 V, the settle_out step: from the largest negative output (about -270 mV) up by 125 mV
*   fall  +0.258 to -0.258 V, its mirror image: from the largest positive output down by 125 mV
*   mid   +0.050 to +0.168 V: from about +50 mV up by about 30 mV, a step of the size that normal operation takes
* Every case is run twice, as settle_out is: once as it is (run) and once with the tenth amplify phase stretched
* by 32 ns (ref), which gives the final value.
.param v2from=-0.258 v2to=0.258
.include settle_out_circuit.sp

.control
set num_threads=1
set froms = ( -0.258 0.258 0.05 )
set tos = ( 0.258 -0.258 0.168 )
foreach case rise fall mid
  alterparam v2from=$froms[1]
  alterparam v2to=$tos[1]
  foreach stretch 0 1
    alterparam stretch=$stretch
    reset
    * the run ends just after the amplify phase that follows the measured one, 32 ns later when stretched
    let stop = 214e-9 + $stretch * 32e-9
    save outp outn xdut.sump xdut.sumn p1 p1e
    tran 50p $&stop
    let sump = v(xdut.sump)
    let sumn = v(xdut.sumn)
    let pa = v(p1)
    let pae = v(p1e)
    if $stretch eq 0
      write settle_run_{$case}.raw outp outn sump sumn pa pae
    else
      write settle_ref_{$case}.raw outp outn sump sumn pa pae
    end
  end
  shift froms
  shift tos
end
.endc
.end
