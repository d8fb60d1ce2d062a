bitcell margins: hold and read butterflies, write trip of both sides
* ----------------------------------------------------------------------------
* bitcell_margins.sp    Deck template for the bitcell margins bench
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @PROBED@

* supply and word line
Vdd    vdd    0  @VDD@
Vwl    wl     0  0

* Each storage net hangs on the forcing source through a resistor that the
* control block switches between 1 mOhm (forced) and 1 POhm (free), so one
* instance, and one mismatch draw, gives every curve.
Vforce force  0  0
Rq     force  q  1e15
Rqb    force  qb 1e15

* write set-up: sel picks the side, pre writes a 1 there, ramp takes the bitline down
Vsel   sel    0  0
Vselb  selb   0  0
Vpre   pre    0  dc 1 pwl(0 1 @PRE_END@ 1 @PRE_FALL@ 0)
Vramp  ramp   0  dc 0 pwl(0 0 @RAMP_START@ 0 @RAMP_END@ 1)
Bbl    bl     0  V = @VDD@ * (1 - V(sel) * V(ramp) - V(selb) * V(pre))
Bblb   blb    0  V = @VDD@ * (1 - V(selb) * V(ramp) - V(sel) * V(pre))

Xcell  @NODES@ q qb @CELL@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold butterfly
alter rq = 1e-3
dc vforce 0 @VDD@ @STEP@
wrdata hold_q.txt v(q) v(qb)
alter rq = 1e15
alter rqb = 1e-3
dc vforce 0 @VDD@ @STEP@
wrdata hold_qb.txt v(q) v(qb)

* read butterfly
alter vwl dc = @VDD@
dc vforce 0 @VDD@ @STEP@
wrdata read_qb.txt v(q) v(qb)
alter rqb = 1e15
alter rq = 1e-3
dc vforce 0 @VDD@ @STEP@
wrdata read_q.txt v(q) v(qb)

* write trip, BL then BLB
alter rq = 1e15
alter vsel dc = 1
tran @TRAN_STEP@ @RAMP_END@ 0 @TRAN_STEP@
wrdata write_bl.txt v(bl) v(blb) v(q) v(qb)
alter vsel dc = 0
alter vselb dc = 1
tran @TRAN_STEP@ @RAMP_END@ 0 @TRAN_STEP@
wrdata write_blb.txt v(bl) v(blb) v(q) v(qb)
quit
.endc

.end
