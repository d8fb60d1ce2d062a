Column write bench: a 0 and a 1 written on 16 rows, then a 1 ns restore
* ----------------------------------------------------------------------------
* write.sp    Column write and restore, both polarities
* ----------------------------------------------------------------------------

* column.spice is written by write.py beside this deck: it places the 16
* bitcells, ties every idle word line to 0 and holds the initial conditions.
.include header.spice
.include cells.spice
.include column.spice

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* column periphery
xprecharge BL BLB PCHB VDD precharge
xdriver    BL BLB WE D VDD VSS write_driver

* Two 4 ns cycles. Each cycle precharges for 1 ns, raises the word line and
* WE together for 1 ns, drops WE 100 ps after the word line, and restores the
* bitlines with PCHB low from 2.45 to 3.5 ns. write.py reads the bitlines
* 1 ns after PCHB falls through 50 %, 25 ps before it rises.
*            time   value     time   value     time   value     time   value
vpchb PCHB 0 pwl(0      0         1.0n   0         1.05n  {vdd}     2.45n  {vdd}
+                2.5n   0         3.5n   0         3.55n  {vdd}     4.0n   {vdd}
+                4.05n  0         5.0n   0         5.05n  {vdd}     6.45n  {vdd}
+                6.5n   0         7.5n   0         7.55n  {vdd}     8.0n   {vdd})
vwe   WE   0 pwl(0      0         1.2n   0         1.25n  {vdd}     2.3n   {vdd}
+                2.35n  0         5.2n   0         5.25n  {vdd}     6.3n   {vdd}
+                6.35n  0)
vd    D    0 pwl(0      0         4.5n   0         4.55n  {vdd})

* word line of the cell written to 0, then of the cell written to 1
vzero WLZERO 0 pwl(0    0         1.2n   0         1.25n  {vdd}     2.2n   {vdd}
+                  2.25n 0)
vone  WLONE  0 pwl(0    0         5.2n   0         5.25n  {vdd}     6.2n   {vdd}
+                  6.25n 0)

.control
set filetype=binary
tran 5p 8n 0 10p
write write.raw
quit
.endc

.end
