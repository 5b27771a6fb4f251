tcam_cell write, read, stack current and one word's one-bit miss

* Supplies
vvdd vdd 0 {vdd}

* The matchline is held at VDD, where the PMOS precharge leaves it.
vml ml 0 {vdd}

* Cell under test
x1 ml sl slb wl blx blxb bly blyb vdd 0 tcam_cell

* Bitline load of one column of 17 rows: 17 access-device drains at about
* 0.4 fF (7 fF), about 85 um of met2 at about 0.15 fF/um beside its
* neighbours, from the kit's Magic coefficients (13 fF), and the precharge,
* write driver and read sense (3 fF). We round the 23 fF up to 25 fF, since
* a heavier bitline is the harder case for both the read swing and read
* stability.
cblx blx 0 25f
cblxb blxb 0 25f
cbly bly 0 25f
cblyb blyb 0 25f

* Bitline drivers
* Each bitline is driven through a 100 ohm switch from a source that holds
* the precharge level except while a write puts data on it. Opening the
* switch leaves the bitline floating on its load for a read. The drivers are
* strong on purpose, so that the writes test the cell's ratios and not a
* write driver.
.model bench_switch sw vt = 0.5 vh = 0.1 ron = 100 roff = 1e12
vdrive drive 0 pwl(0 1 3n 1 3.02n 0 4.2n 0 4.22n 1 9n 1 9.02n 0 10.2n 0 10.22n 1)
sblx blx_source blx drive 0 bench_switch
sblxb blxb_source blxb drive 0 bench_switch
sbly bly_source bly drive 0 bench_switch
sblyb blyb_source blyb drive 0 bench_switch

* Write A puts X = 1, Y = 0 from 1 ns, and write B puts X = 0, Y = 1 from 7 ns.
vblx blx_source 0 pwl(0 {vdd} 7n {vdd} 7.05n 0 8.4n 0 8.45n {vdd})
vblxb blxb_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2.4n 0 2.45n {vdd})
vbly bly_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2.4n 0 2.45n {vdd})
vblyb blyb_source 0 pwl(0 {vdd} 7n {vdd} 7.05n 0 8.4n 0 8.45n {vdd})

* Wordline: write A, read A, write B, read B, each pulse 1 ns long
vwl wl 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.2n {vdd} 2.25n 0
+ 3.1n 0 3.15n {vdd} 4.1n {vdd} 4.15n 0
+ 7.2n 0 7.25n {vdd} 8.2n {vdd} 8.25n 0
+ 9.1n 0 9.15n {vdd} 10.1n {vdd} 10.15n 0)

* Searchlines: SLB from 5 ns misses stored 1, SL from 11 ns misses stored 0.
vslb slb 0 pwl(0 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0)
vsl sl 0 pwl(0 0 11n 0 11.05n {vdd} 12n {vdd} 12.05n 0)

* Stored 0 at the start, so that write A flips both halves
.ic v(x1.x) = 0 v(x1.xb) = {vdd} v(x1.y) = {vdd} v(x1.yb) = 0

* One word of 16 cells on one matchline. Its load besides the cells is a copy
* of ml_sense's precharge device and sense inverter, drawn here from kit
* devices so that the bench needs no cell that is not laid out yet; a unit
* test holds their sizes to ml_sense's schematic. Every cell stores 1, written
* through bitlines held at 1 while the word's wordline is high until 1 ns. At
* 2 ns the precharge turns off and the search starts: cell 0 is searched for 0
* and misses through its X and SLB stack, and cells 1 to 15 are searched for 1
* and match.
vword_wl word_wl 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vword_one word_one 0 {vdd}
vword_zero word_zero 0 0
vword_pre word_pre_n 0 pwl(0 0 1.9n 0 1.95n {vdd})
vword_miss word_miss 0 pwl(0 0 2n 0 2.05n {vdd})
vword_match word_match 0 pwl(0 0 2n 0 2.05n {vdd})
xword0 word_ml word_zero word_miss word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword1 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword2 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword3 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword4 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword5 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword6 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword7 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword8 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword9 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword10 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword11 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword12 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword13 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword14 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword15 word_ml word_match word_zero word_wl word_one word_zero word_zero word_one vdd 0 tcam_cell
xword_precharge word_ml word_pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xword_sense_p word_so word_ml vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xword_sense_n word_so word_ml 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* A second copy of the sense inverter, whose input a DC sweep moves, for its trip
vtrip_line trip_line 0 {vdd}
xtrip_p trip_so trip_line vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_n trip_so trip_line 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
* Sense trip, where the copy's inverter output crosses VDD/2
dc vtrip_line 0 2 10m
let half_trip = 0.5 * v(vdd)[0]
meas dc trip find v(trip_line) when v(trip_so) = $&half_trip cross = 1
print trip
set trip_level = "$&trip"

tran 5p 12.5n 0 5p

meas tran supply find v(vdd) at = 0.5n
let half_supply = 0.5 * supply

* Margins by which each half holds, or reads, the value that it should
let x_holds_one = v(x1.x) - v(x1.xb)
let x_holds_zero = v(x1.xb) - v(x1.x)
let y_holds_one = v(x1.y) - v(x1.yb)
let y_holds_zero = v(x1.yb) - v(x1.y)
let x_reads_one = v(blx) - v(blxb)
let x_reads_zero = v(blxb) - v(blx)
let y_reads_one = v(bly) - v(blyb)
let y_reads_zero = v(blyb) - v(bly)

* State after write A, with X = 1 and Y = 0 expected
meas tran x_write_a find x_holds_one at = 2.9n
meas tran y_write_a find y_holds_zero at = 2.9n

* Read A, 500 ps after the wordline rises, about four logic stages at ss
meas tran x_read_a find x_reads_one at = 3.625n
meas tran y_read_a find y_reads_zero at = 3.625n
meas tran x_after_read_a find x_holds_one at = 4.9n
meas tran y_after_read_a find y_holds_zero at = 4.9n

* One-bit miss through the X and SLB stack
meas tran current_x avg i(vml) from = 5.5n to = 5.95n

* One word's one-bit miss, from the searchline's midpoint to the trip
meas tran word_search when v(word_miss) = $&half_supply rise = 1
meas tran word_tripped when v(word_ml) = $trip_level fall = 1 from = 2n
meas tran word_start find v(word_ml) at = 1.9n

* State after write B, with X = 0 and Y = 1 expected
meas tran x_write_b find x_holds_zero at = 8.9n
meas tran y_write_b find y_holds_one at = 8.9n

* Read B
meas tran x_read_b find x_reads_zero at = 9.625n
meas tran y_read_b find y_reads_one at = 9.625n
meas tran x_after_read_b find x_holds_zero at = 10.9n
meas tran y_after_read_b find y_holds_one at = 10.9n

* One-bit miss through the Y and SL stack
meas tran current_y avg i(vml) from = 11.5n to = 11.95n

* Figures
* A stored value counts as right only when its two nodes are at least half
* the supply apart in the expected direction, so an undecided cell is wrong.
* A read flips a half that was right before it and is not right after it.
let decided = 0.5 * supply
let write_errors = (x_write_a lt decided) + (y_write_a lt decided) + (x_write_b lt decided) + (y_write_b lt decided)
let flip_a = (x_write_a ge decided) * (x_after_read_a lt decided) + (y_write_a ge decided) * (y_after_read_a lt decided)
let flip_b = (x_write_b ge decided) * (x_after_read_b lt decided) + (y_write_b ge decided) * (y_after_read_b lt decided)
let read_flips = flip_a + flip_b
let swing_a = (x_read_a lt y_read_a) * x_read_a + (x_read_a ge y_read_a) * y_read_a
let swing_b = (x_read_b lt y_read_b) * x_read_b + (x_read_b ge y_read_b) * y_read_b
let read_swing_mv = 1000 * ((swing_a lt swing_b) * swing_a + (swing_a ge swing_b) * swing_b)
let stack_x_ua = -1e6 * current_x
let stack_y_ua = -1e6 * current_y
let stack_ua = (stack_x_ua lt stack_y_ua) * stack_x_ua + (stack_x_ua ge stack_y_ua) * stack_y_ua
let word_miss_ps = 1e12 * (word_tripped - word_search)
print write_errors read_flips read_swing_mv stack_x_ua stack_y_ua stack_ua
print word_start word_miss_ps
.endc

.end
