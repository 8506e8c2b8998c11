pfd release swept over one period
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* reset releases swept over one period, dly 0.6 ns behind ref as at the pump ceiling
* each pfd has its own tap buffers and the pump's nor inputs as loads; the clocks stop after 8 ns to save time
vrefw refws 0 pwl(0 0 0.50n 0 0.53n {vdd} 1.00n {vdd} 1.03n 0 1.50n 0 1.53n {vdd} 2.00n {vdd} 2.03n 0 2.50n 0 2.53n {vdd} 3.00n {vdd} 3.03n 0 3.50n 0 3.53n {vdd} 4.00n {vdd} 4.03n 0 4.50n 0 4.53n {vdd} 5.00n {vdd} 5.03n 0 5.50n 0 5.53n {vdd} 6.00n {vdd} 6.03n 0 6.50n 0 6.53n {vdd} 7.00n {vdd} 7.03n 0 7.50n 0 7.53n {vdd} 8.00n {vdd} 8.03n 0)
vdlyw dlyws 0 pwl(0 0 1.10n 0 1.13n {vdd} 1.60n {vdd} 1.63n 0 2.10n 0 2.13n {vdd} 2.60n {vdd} 2.63n 0 3.10n 0 3.13n {vdd} 3.60n {vdd} 3.63n 0 4.10n 0 4.13n {vdd} 4.60n {vdd} 4.63n 0 5.10n 0 5.13n {vdd} 5.60n {vdd} 5.63n 0 6.10n 0 6.13n {vdd} 6.60n {vdd} 6.63n 0 7.10n 0 7.13n {vdd} 7.60n {vdd} 7.63n 0 8.10n 0 8.13n {vdd} 8.60n {vdd} 8.63n 0)
rrefw refws refw 200
rdlyw dlyws dlyw 200
vr0 rs0 0 pwl(0 0 3.013n 0 3.043n {vdd})
rr0 rs0 rr0 200
xtr0 rr0 rn0 vdd 0 tap_buffer
xta0 refw ra0 vdd 0 tap_buffer
xtd0 dlyw da0 vdd 0 tap_buffer
xp0 ra0 da0 rn0 u0 d0 vdd 0 pfd
xlu0p u0x u0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu0n u0x u0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld0p d0x d0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld0n d0x d0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr1 rs1 0 pwl(0 0 3.113n 0 3.143n {vdd})
rr1 rs1 rr1 200
xtr1 rr1 rn1 vdd 0 tap_buffer
xta1 refw ra1 vdd 0 tap_buffer
xtd1 dlyw da1 vdd 0 tap_buffer
xp1 ra1 da1 rn1 u1 d1 vdd 0 pfd
xlu1p u1x u1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu1n u1x u1 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld1p d1x d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld1n d1x d1 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr2 rs2 0 pwl(0 0 3.213n 0 3.243n {vdd})
rr2 rs2 rr2 200
xtr2 rr2 rn2 vdd 0 tap_buffer
xta2 refw ra2 vdd 0 tap_buffer
xtd2 dlyw da2 vdd 0 tap_buffer
xp2 ra2 da2 rn2 u2 d2 vdd 0 pfd
xlu2p u2x u2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu2n u2x u2 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld2p d2x d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld2n d2x d2 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr3 rs3 0 pwl(0 0 3.313n 0 3.343n {vdd})
rr3 rs3 rr3 200
xtr3 rr3 rn3 vdd 0 tap_buffer
xta3 refw ra3 vdd 0 tap_buffer
xtd3 dlyw da3 vdd 0 tap_buffer
xp3 ra3 da3 rn3 u3 d3 vdd 0 pfd
xlu3p u3x u3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu3n u3x u3 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld3p d3x d3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld3n d3x d3 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr4 rs4 0 pwl(0 0 3.413n 0 3.443n {vdd})
rr4 rs4 rr4 200
xtr4 rr4 rn4 vdd 0 tap_buffer
xta4 refw ra4 vdd 0 tap_buffer
xtd4 dlyw da4 vdd 0 tap_buffer
xp4 ra4 da4 rn4 u4 d4 vdd 0 pfd
xlu4p u4x u4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu4n u4x u4 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld4p d4x d4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld4n d4x d4 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr5 rs5 0 pwl(0 0 3.513n 0 3.543n {vdd})
rr5 rs5 rr5 200
xtr5 rr5 rn5 vdd 0 tap_buffer
xta5 refw ra5 vdd 0 tap_buffer
xtd5 dlyw da5 vdd 0 tap_buffer
xp5 ra5 da5 rn5 u5 d5 vdd 0 pfd
xlu5p u5x u5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu5n u5x u5 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld5p d5x d5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld5n d5x d5 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr6 rs6 0 pwl(0 0 3.613n 0 3.643n {vdd})
rr6 rs6 rr6 200
xtr6 rr6 rn6 vdd 0 tap_buffer
xta6 refw ra6 vdd 0 tap_buffer
xtd6 dlyw da6 vdd 0 tap_buffer
xp6 ra6 da6 rn6 u6 d6 vdd 0 pfd
xlu6p u6x u6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu6n u6x u6 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld6p d6x d6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld6n d6x d6 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr7 rs7 0 pwl(0 0 3.713n 0 3.743n {vdd})
rr7 rs7 rr7 200
xtr7 rr7 rn7 vdd 0 tap_buffer
xta7 refw ra7 vdd 0 tap_buffer
xtd7 dlyw da7 vdd 0 tap_buffer
xp7 ra7 da7 rn7 u7 d7 vdd 0 pfd
xlu7p u7x u7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu7n u7x u7 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld7p d7x d7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld7n d7x d7 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr8 rs8 0 pwl(0 0 3.813n 0 3.843n {vdd})
rr8 rs8 rr8 200
xtr8 rr8 rn8 vdd 0 tap_buffer
xta8 refw ra8 vdd 0 tap_buffer
xtd8 dlyw da8 vdd 0 tap_buffer
xp8 ra8 da8 rn8 u8 d8 vdd 0 pfd
xlu8p u8x u8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu8n u8x u8 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld8p d8x d8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld8n d8x d8 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
vr9 rs9 0 pwl(0 0 3.913n 0 3.943n {vdd})
rr9 rs9 rr9 200
xtr9 rr9 rn9 vdd 0 tap_buffer
xta9 refw ra9 vdd 0 tap_buffer
xtd9 dlyw da9 vdd 0 tap_buffer
xp9 ra9 da9 rn9 u9 d9 vdd 0 pfd
xlu9p u9x u9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlu9n u9x u9 0 0 sg13_lv_nmos w=1u l=0.13u ng=2
xld9p d9x d9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xld9n d9x d9 0 0 sg13_lv_nmos w=1u l=0.13u ng=2

.save v(ra0) v(da0) v(rn0) v(u0) v(d0) v(rn1) v(u1) v(d1) v(rn2) v(u2) v(d2) v(rn3) v(u3) v(d3) v(rn4) v(u4) v(d4) v(rn5) v(u5) v(d5) v(rn6) v(u6) v(d6) v(rn7) v(u7) v(d7) v(rn8) v(u8) v(d8) v(rn9) v(u9) v(d9)
.control
tran 5p 8n
wrdata pfd_release.txt v(ra0) v(da0) v(rn0) v(u0) v(d0) v(rn1) v(u1) v(d1) v(rn2) v(u2) v(d2) v(rn3) v(u3) v(d3) v(rn4) v(u4) v(d4) v(rn5) v(u5) v(d5) v(rn6) v(u6) v(d6) v(rn7) v(u7) v(d7) v(rn8) v(u8) v(d8) v(rn9) v(u9) v(d9)
.endc
.end
