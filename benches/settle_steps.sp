FunnelFilter integrator_out settling after steps of both signs and from a mid-level output, ADC load reset every cycle
.param v2from=-0.258 v2to=0.258
.include settle_out_circuit.sp

.control
set num_threads=1

* CASES
* Differential V2 before and after the step (V): the settle_out step up from the largest negative output, its
* mirror image, and a step of about 30 mV from an output near +50 mV, the size that normal operation takes.
set froms = ( -0.258 0.258 0.05 )
set tos = ( 0.258 -0.258 0.168 )

foreach case rise fall mid
  alterparam v2from=$froms[1]
  alterparam v2to=$tos[1]
  * run as it is, then with the tenth amplify phase stretched by 32 ns for the final values
  foreach stretch 0 1
    alterparam stretch=$stretch
    reset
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
