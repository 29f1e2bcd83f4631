caltaper filter: whole circuit with three tones on the RF port
.param flo=1e9
.param tclk={0.5/flo}
.param tedge=83.3p
.param ten=2n
.param voc=63.2456m
.param toffset=200e6
.param tstart={flo > 0.7e9 ? 40n : 30n}

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/ct_div.spice
.include $ROOT/spice/ct_comb.spice
.include $ROOT/spice/caltaper.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vcore vdd 0 {vdd}
vbench vddb 0 {vdd}

* en from the chip's logic, low for the first ten so the receiver starts from
* its equalised state
vlogic enin 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
xen1 enb enin vddb 0 sg13g2_inv_1
xen2 en enb vddb 0 sg13g2_inv_1

* bench clock at twice the LO, 50 ps 20 to 80% edges
vclk clksrc 0 pulse(-0.6 0.6 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk 50

* three tones at -20 dBm available each, behind 50 ohms, 50 ohm load
vbelow tone1 0 sin(0 {voc} {flo-toffset})
vcentre tone2 tone1 sin(0 {voc} {flo})
vabove tone3 tone2 sin(0 {voc} {flo+toffset})
rsource tone3 rf 50
rload rf 0 50

xdut clk en rf vdd 0 caltaper

* The window starts after at least 30 ns, about eight baseband time
* constants, and with a 1.0 GHz LO after the duty loop has settled (as in the
* pulses bench). With a 0.4 GHz LO it starts at 30 ns although the loop needs
* up to 55 ns in the startup bench, and up to 72 ns at some phases of en: its
* last picoseconds of duty error are 2.5 times smaller against the LO period
* there, and starting at 30 ns instead of 78 ns moved every figure by at most
* 0.01 dB at tt, ss_cold and ss_hot (scratch copies of the CI decks of
* b18d78c, on the first drawing of ct_drivers). The 10 ns hold
* whole periods of all three tones at both LO ends.
.tran 5p {tstart+10n} {tstart}

.control
set wr_singlescale
set wr_vecnames
run
wrdata filter.dat v(rf)
.endc
.end
