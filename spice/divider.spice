* Biar feedback divider

* Ring node to CMOS clock
.subckt divider_buffer vdd vss vddr in out
* Slice the ring node on vddr
* The slicer runs from the ring supply, so its load on the ring node does not move with vdd.
xm1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, it loads a ring node
xm2 mid in vddr vddr sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal widths put the threshold near vddr/2

* Restore full swing
xm3 out mid vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives eight clock gates of the first cell
xm4 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends divider_buffer

* Fast 2/3 cell with two TSPC flops
.subckt divider_cell_tspc vdd vss clk modb_in prog out modb_out rst rstb
* Count, out = not(out or mod and prog)
* Keep the clocked PMOS next to x1, and prog next to x1 in the pull-down. Inputs that change after
* the edge then cannot share charge onto x1 while it floats, which broke the count at ff and 125 C.
xm1 a1 out vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; three-high stack, widened for 900 MHz
xm2 a2 mod a1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm3 a2 prog a1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm4 x1 clk a2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm5 x1 out vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm6 x1 prog a3 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm7 a3 mod vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm8 y1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm9 y1 x1 a4 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm10 a4 clk vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm11 out y1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; out clocks the next cell
xm12 out clk a5 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm13 a5 y1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Set out while rst is high
* The clock is held high in power-down, so y1 floats and out follows it.
xm29 y1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, y1 switches at 900 MHz

* Invert out
xm14 outb out vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm15 outb out vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* The mod flop stores the true mod so that its TSPC output never stays high across an edge,
* where the last stage would glitch. Its first stage is therefore a NOR of the complements.
xm16 b1 outb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm17 b2 modb_in b1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm18 x2 clk b2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm19 x2 outb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm20 x2 modb_in vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm21 y2 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm22 y2 x2 b3 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm23 b3 clk vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm24 mod y2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm25 mod clk b4 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm26 b4 y2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Clear mod while rst is high
* x2 is low in reset, because out is set and the next cell's mod is clear, so nothing fights this.
xm30 y2 rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Invert mod for the previous cell
xm27 modb_out mod vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm28 modb_out mod vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends divider_cell_tspc

* Slow 2/3 cell with static flops
.subckt divider_cell_static vdd vss clk modb_in prog out modb_out out_setb out_reset mod_setb mod_reset
* Buffer the clock locally
xm1 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Form d1 = not(out or mod and prog)
xm5 d1 out vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 d1 mod c1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm7 c1 prog vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 c2 out vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm9 d1 mod c2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm10 d1 prog c2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Count
xf1 vdd vss ck ckb d1 out outb out_setb out_reset divider_flop

* Form d2 = out and mod_in
xm11 d2 outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm12 d2 modb_in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm13 c3 outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm14 d2 modb_in c3 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Store mod
xf2 vdd vss ck ckb d2 mod modb_latch mod_setb mod_reset divider_flop

* Invert mod for the previous cell
xm15 modb_out mod vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm16 modb_out mod vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends divider_cell_static

* Static rising-edge flop, qb is the slave latch node
.subckt divider_flop vdd vss ck ckb d q qb setb reset
* Master, open while ck is low
xm1 d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm5 e1 mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 m ck e1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm7 e2 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 m ckb e2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Force the master
* Only valid with ck high, where the slave passes m to q. Each overrides the master's
* two-high feedback stack.
xm17 m setb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 m reset vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Slave, open while ck is high
xm9 mb ck qb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm10 mb ckb qb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm11 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm12 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm13 e3 q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm14 qb ckb e3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm15 e4 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm16 qb ck e4 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends divider_flop

* Divide by 16 + 8 p3 + 4 p2 + 2 p1 + p0
.subckt divider vdd vss vddr in p0 p1 p2 p3 fb
xbuf vdd vss vddr in clk0 divider_buffer

* Reset from the ring supply
* vddr is grounded in power-down and sits 10 to 60 mV below vdd otherwise, so it serves as the
* reset. Its sense stage also holds clk0 high while vddr is low, which the cells' resets rely on.
xm3 rst vddr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 rst vddr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Chain the 2/3 cells, the last one always active
* Cells 2 and 3 run at 25 to 150 MHz and are static, so none of their nodes floats for tens of ns at 125 C.
* Reset sets clk1 to clk3 and mod3 and clears clk4 and the other mods, a state of the normal count,
* so fb first rises on the seventh clk0 edge after reset and then every N. The chain's power-up
* state is otherwise arbitrary and its first fb period can be short (8 in place of 24).
xcell0 vdd vss clk0 modb1 p0 clk1 modb0 rst rstb divider_cell_tspc
xcell1 vdd vss clk1 modb2 p1 clk2 modb1 rst rstb divider_cell_tspc
xcell2 vdd vss clk2 modb3 p2 clk3 modb2 rstb vss vdd rst divider_cell_static
xcell3 vdd vss clk3 vss p3 clk4 modb3 vdd rst rstb vss divider_cell_static

* The first cell's mod is retimed by the input clock, so fb rises a fixed delay after an input edge.
xm1 fb modb0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PFD input plus 15 fF of wire
xm2 fb modb0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Estimated wire, 1 fF per 10 um
cw_clk0 clk0 vss 2f
cw_clk1 clk1 vss 2f
cw_clk2 clk2 vss 2f
cw_clk3 clk3 vss 2f
cw_modb1 modb1 vss 2f
cw_modb2 modb2 vss 2f
cw_modb3 modb3 vss 2f
cw_modb0 modb0 vss 1f
cw_rst rst vss 3f
cw_rstb rstb vss 3f
.ends divider
