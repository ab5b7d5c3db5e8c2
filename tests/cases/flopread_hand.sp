* A flip-flop's Q read directly by a NAND in series with a rail from a buffer on the same ramp
* (serec.sim.flopread's case "series"), written apart from serec/sim: its own clocks, sources,
* wiring and reads.
* PC: 20 MHz triangle 0 to 1.8 V, up over 25 ns, down over 25 ns, peaks at 25 ns + k x 50 ns.
* PC2: the same triangle 25 ns later. Both repeated PWLs: ngspice 45's PULSE with PW 0 and
* TR + TF = PER never returns to 0 V in its valleys.
* D and P (and their complements) change in PC's valleys, a 0.5 ns edge centred on k x 50 ns.
* The flip-flop takes D; the buffer takes P; the NAND reads Q (A) and the buffer's output (B).
* Y and YB carry 10 fF each and are read at PC's peak of cycles 1 to 18.
* The test fills in {lib} {models} {temp} {includes} {dpwl} {dbpwl} {ppwl} {pbpwl} and the
* three instance lines {xff} {xbuf} {xnand}.
.lib {lib} {models}
{includes}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Vclk clk 0 PWL(0 0 25n 1.8 50n 0) r=0
Vclk2 clk2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Vd ind 0 PWL({dpwl})
Vdb indb 0 PWL({dbpwl})
Vp inp 0 PWL({ppwl})
Vpb inpb 0 PWL({pbpwl})
{xff}
{xbuf}
{xnand}
Cy outy 0 10f
Cyb outyb 0 10f
.tran 0.02n 960n uic
.control
set numdgt=9
run
let k = 1
while k < 19
  let t = 25n + k * 50n
  meas tran hy FIND v(outy) AT=$&t
  meas tran hyb FIND v(outyb) AT=$&t
  print k hy hyb
  let k = k + 1
end
.endc
.end
