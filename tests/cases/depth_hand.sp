* Two chains of iecrl_nand2 on one ramp (serec.sim.depth's bench for nand2 through A), written apart
* from serec/sim: its own clocks, sources, wiring and reads.
* Chain L: an input iecrl_buf, then {n} NAND2; chain P: the same with one NAND2 more ({m}). Each
* NAND2 takes the stage before on A and, on B, the output of an iecrl_buf of its own whose input is
* held at 1 (B = 1: the NAND inverts A).
* PC: 20 MHz triangle 0 to 1.8 V, up over 25 ns, down over 25 ns, peaks at 25 ns + k x 50 ns.
* PC2: the same triangle 25 ns later (the cells' PC2 pin only passes through).
* The chains' input D toggles every cycle (0 in cycle 0, 1 in cycle 1, ...), changing in PC's
* valleys with a 0.5 ns edge centred on k x 50 ns; the held input is 1 throughout.
* Every output rail of every cell carries 10 fF besides the next gate.
* The last NAND2 of each chain is read at PC's peak of cycles 1 to 4: its true and complement rail.
* The test fills in the fields lib, models, temp, includes, cells (the instance lines of the heads,
* held buffers and NAND2s of both chains, wired by name) and loads (the load lines).
.lib {lib} {models}
{includes}
.temp {temp}
.option num_threads=1
Vdd vdd 0 1.8
Vclk clk 0 PWL(0 0 25n 1.8 50n 0) r=0
Vclk2 clk2 0 PWL(0 0 25n 0 50n 1.8 75n 0) r=25n
Vd ind 0 PWL(0 0 49.75n 0 50.25n 1.8 99.75n 1.8 100.25n 0 149.75n 0 150.25n 1.8 199.75n 1.8 200.25n 0)
Vdb indb 0 PWL(0 1.8 49.75n 1.8 50.25n 0 99.75n 0 100.25n 1.8 149.75n 1.8 150.25n 0 199.75n 0 200.25n 1.8)
Vh inh 0 1.8
Vhb inhb 0 0
{cells}
{loads}
.tran 0.1n 250n uic
.control
set numdgt=9
run
let k = 1
while k < 5
  let t = 25n + k * 50n
  meas tran ly FIND v(l_last) AT=$&t
  meas tran lyb FIND v(l_lastb) AT=$&t
  meas tran py FIND v(p_last) AT=$&t
  meas tran pyb FIND v(p_lastb) AT=$&t
  print k ly lyb py pyb
  let k = k + 1
end
.endc
.end
