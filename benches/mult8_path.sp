* mult8 longest array path at the slow corner
* ============================================================================
* mult8_path.sp    Longest array path of mult8 on extracted cells
* ============================================================================
* Written by hand. `python -m vela_carry.studies.mult8_path` copies it into
* build/mult8_path/ beside the kit's .spiceinit, and the includes are
* relative to that folder.
*
* The path is the one that OpenSTA finds longest in benches/mult8_path.tcl,
* and each side input is held at the level whose Liberty arc OpenSTA takes
* there. Each path net is loaded with the pins that it drives in mult8.v, as
* extracted cells. Each output off the path carries a capacitor of the slow
* Liberty's capacitance for the pin that it drives in mult8.v.

* ----------------------------------------------------------------------------
* Corner and cells
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08

.include ../kit/extracted/sg13g2_buf_4.spice
.include ../kit/extracted/sg13g2_buf_1.spice
.include ../kit/extracted/sg13g2_and2_1.spice
.include ../kit/extracted/sg13g2_dfrbpq_1.spice
.include ../extracted/vc_ha_x1.spice
.include ../extracted/vc_fa_mirror_x1.spice
.include ../extracted/vc_fa_mirror_ts.spice
.include ../extracted/vc_maj3_x1.spice

VDD vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Port b[1] and its buffer
* ----------------------------------------------------------------------------

* 20 to 80 % in 0.0966 ns, the input slew that the STA script gives buf_4
Vramp       ramp 0 PWL(0 0 0.2n 0 0.361n {vdd})

*           X            A
Xdriver     b1           ramp         vdd 0 sg13g2_buf_4
Xu_port_b1  b1_buffered  b1           vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Partial products of b[1]
* ----------------------------------------------------------------------------

*           X            A            B
Xu_pp_1_6   pp_1_6       vdd          b1_buffered  vdd 0 sg13g2_and2_1

* Loads of b[1] with a held low, so that their outputs stay low unloaded
Xu_pp_1_0   pp_1_0       0            b1_buffered  vdd 0 sg13g2_and2_1
Xu_pp_1_1   pp_1_1       0            b1_buffered  vdd 0 sg13g2_and2_1
Xu_pp_1_2   pp_1_2       0            b1_buffered  vdd 0 sg13g2_and2_1
Xu_pp_1_3   pp_1_3       0            b1_buffered  vdd 0 sg13g2_and2_1
Xu_pp_1_4   pp_1_4       0            b1_buffered  vdd 0 sg13g2_and2_1
Xu_pp_1_5   pp_1_5       0            b1_buffered  vdd 0 sg13g2_and2_1
Xu_pp_1_7   pp_1_7       0            b1_buffered  vdd 0 sg13g2_and2_1

* ----------------------------------------------------------------------------
* First row and carry-save rows, B to S
* ----------------------------------------------------------------------------

*           A            B            S            CO
Xu_first_6  vdd          pp_1_6       first_6_s    first_6_c    vdd 0 vc_ha_x1

*           A            B            CI           S            CO
Xu_save1_5  0            first_6_s    0            save1_5_s    save1_5_c    vdd 0 vc_fa_mirror_x1
Xu_save2_4  0            save1_5_s    vdd          save2_4_s    save2_4_c    vdd 0 vc_fa_mirror_x1
Xu_save3_3  0            save2_4_s    vdd          save3_3_s    save3_3_c    vdd 0 vc_fa_mirror_x1
Xu_save4_2  0            save3_3_s    vdd          save4_2_s    save4_2_c    vdd 0 vc_fa_mirror_x1
Xu_save5_1  0            save4_2_s    vdd          save5_1_s    save5_1_c    vdd 0 vc_fa_mirror_x1

* Carries into CI of vc_fa_mirror_x1, 8.45 fF from the Liberty
Cfirst_6_c  first_6_c    0 8.45f
Csave1_5_c  save1_5_c    0 8.45f
Csave2_4_c  save2_4_c    0 8.45f
Csave3_3_c  save3_3_c    0 8.45f
Csave4_2_c  save4_2_c    0 8.45f
Csave5_1_c  save5_1_c    0 8.45f

* ----------------------------------------------------------------------------
* Last carry-save row, B to CO
* ----------------------------------------------------------------------------

*           A            B            CI           S            CO
Xu_save6_0  0            save5_1_s    vdd          save6_0_s    save6_0_c    vdd 0 vc_fa_mirror_x1

* Sum into D of sg13g2_dfrbpq_1, 1.35 fF from the Liberty
Csave6_0_s  save6_0_s    0 1.35f

* ----------------------------------------------------------------------------
* Final row, carry chain to S of its last position
* ----------------------------------------------------------------------------

*           A            B            S            CO
Xu_final_0  vdd          save6_0_c    final_0_s    final_0_c    vdd 0 vc_ha_x1

*           A            B            CI           S            CO
Xu_final_1  0            vdd          final_0_c    final_1_s    final_1_c    vdd 0 vc_fa_mirror_ts
Xu_final_2  0            vdd          final_1_c    final_2_s    final_2_c    vdd 0 vc_fa_mirror_ts
Xu_final_3  0            vdd          final_2_c    final_3_s    final_3_c    vdd 0 vc_fa_mirror_ts
Xu_final_4  0            vdd          final_3_c    final_4_s    final_4_c    vdd 0 vc_fa_mirror_ts
Xu_final_5  0            vdd          final_4_c    final_5_s    final_5_c    vdd 0 vc_fa_mirror_ts
Xu_final_6  0            vdd          final_5_c    final_6_s    final_6_c    vdd 0 vc_fa_mirror_ts

* The carry cell takes A and B from the nets of u_final_6, so it switches
*           A            B            C            X
Xu_carry    0            vdd          final_5_c    carry_x      vdd 0 vc_maj3_x1

* Sums and the carry into D of sg13g2_dfrbpq_1, 1.35 fF from the Liberty.
* CO of u_final_6 is open in mult8.v.
Cfinal_0_s  final_0_s    0 1.35f
Cfinal_1_s  final_1_s    0 1.35f
Cfinal_2_s  final_2_s    0 1.35f
Cfinal_3_s  final_3_s    0 1.35f
Cfinal_4_s  final_4_s    0 1.35f
Cfinal_5_s  final_5_s    0 1.35f
Ccarry_x    carry_x      0 1.35f

* ----------------------------------------------------------------------------
* Flip-flop of product bit 14
* ----------------------------------------------------------------------------

* The clock is held low, so the master latch is open to D as before a capture
*           Q            CLK          D            RESET_B
Xu_p_14     p14          0            final_6_s    vdd          vdd 0 sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* Delay from the port to D
* ----------------------------------------------------------------------------

* The step bounds the solver's step. On the cells of this release, 10 ps gave
* a delay 0.04 % above that of 1 ps in a fifth of the time, and 50 ps 1.4 %.
.tran 10p 6n

.meas tran port_rise      when v(b1)={vdd/2}        rise=1
.meas tran d_rise         when v(final_6_s)={vdd/2} rise=1
.meas tran path_delay_ns  param='(d_rise - port_rise) * 1e9'

.end
