arbiter aperture, resolution and kickback
.options method=gear reltol=1e-4
.param bias_slow=0.62 bias_fast=0.72

vsup vdd 0 {vdd}

* line bias, the pmos gate from a diode that carries the starver current
vbn_s vbn_s 0 {bias_slow}
vbn_f vbn_f 0 {bias_fast}
xbias_s vbp_s vbn_s 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xdiode_s vbp_s vbp_s vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xbias_f vbp_f vbn_f 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xdiode_f vbp_f vbp_f vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* stimulus, the data edges are written by the control block
* The fast-biased clock driver is 7 ps quicker than the data drivers, so its source starts 7 ps later
* to centre the sweep on the pins.
vck_src ck_src 0 pulse({vdd} 0 457p 30p 30p 1263p 2n)
vdp_src dp_src 0 pwl(0 {vdd})
vdn_src dn_src 0 pwl(0 0)
rck ck_src ck_in 200
rdp dp_src dp_in 200
rdn dn_src dn_in 200

* starved line drivers, 150 ps data edges and 120 ps clock edges at tt
xck_sp ck_sp vbp_f vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xck_p clk ck_in ck_sp vdd sg13_lv_pmos w=1u l=0.13u ng=2
xck_n clk ck_in ck_sn 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xck_sn ck_sn vbn_f 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xdp_sp dp_sp vbp_s vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xdp_p d_p dp_in dp_sp vdd sg13_lv_pmos w=1u l=0.13u ng=2
xdp_n d_p dp_in dp_sn 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xdp_sn dp_sn vbn_s 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xdn_sp dn_sp vbp_s vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xdn_p d_n dn_in dn_sp vdd sg13_lv_pmos w=1u l=0.13u ng=2
xdn_n d_n dn_in dn_sn 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xdn_sn dn_sn vbn_s 0 0 sg13_lv_nmos w=2u l=0.5u ng=2

* next line cell on each rail, and the rail wire
xck_ln 0 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xck_lp vdd clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xdp_ln 0 d_p 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xdp_lp vdd d_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xdn_ln 0 d_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
xdn_lp vdd d_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
cck_wire clk 0 2f
cdp_wire d_p 0 2f
cdn_wire d_n 0 2f

xarbiter d_p d_n clk q qb vdd 0 arbiter

* thermometer bus to the encoder
xq_n 0 q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=2
xq_p vdd q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xqb_n 0 qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=2
xqb_p vdd qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
cq_wire q 0 10f
cqb_wire qb 0 10f

.ic v(q)=0 v(qb)={vdd}
.save v(d_p) v(d_n) v(clk) v(q) v(qb) v(vdd)
.tran 5p 284.2n

.control
* cycle plan: each decision follows a preset cycle that leaves the opposite output high.
* The clock stays high for 1.3 ns so that slow decisions near the boundary finish at ss.
let period = 2n
let clock_edge = 450p
let reset_edge = 1750p
let preset = 300p
let coarse = 0*vector(6)
let coarse[0] = -50p
let coarse[1] = 50p
let coarse[2] = -20p
let coarse[3] = 20p
let coarse[4] = -12p
let coarse[5] = 12p
let fine_count = 65
let fine_step = 0.5p
let high = @vsup[dc]

* A first pass of 4 ps steps finds the boundary, and the fine sweep is centred on it, because the
* boundary moves by more than the fine sweep's width between corners (over 9 ps at ss 1.32 V 0 C).
let search_count = 25
let search_start = -48p
let search_step = 4p
let fine_start = -16p

let pass = 0
while pass < 2
  if pass eq 0
    let points = search_count
  else
    let points = 6 + fine_count
  end
  let cycles = 2*points

  * data lead over the clock for every cycle
  let lead = 0*vector(cycles)
  let j = 0
  while j < points
    if pass eq 0
      let value = search_start + j*search_step
      let side = j eq 2*floor(j/2)
    else
      if j < 6
        let value = coarse[j]
        let side = coarse[j] gt 0
      else
        let value = fine_start + (j - 6)*fine_step
        let side = (j - 6) eq 2*floor((j - 6)/2)
      end
    end
    if side
      let lead[2*j] = -preset
    else
      let lead[2*j] = preset
    end
    let lead[2*j + 1] = value
    let j = j + 1
  end

  * driver inputs, the data rail rises when its input falls
  let input_p = 0*vector(8*cycles + 2)
  let input_n = 0*vector(8*cycles + 2)
  let input_p[1] = high
  let c = 0
  while c < cycles
    let k = 8*c + 2
    let data_edge = c*period + clock_edge - lead[c]
    let reset_time = c*period + reset_edge
    let input_p[k] = data_edge
    let input_p[k + 1] = high
    let input_p[k + 2] = data_edge + 30p
    let input_p[k + 4] = reset_time
    let input_p[k + 6] = reset_time + 30p
    let input_p[k + 7] = high
    let input_n[k] = data_edge
    let input_n[k + 2] = data_edge + 30p
    let input_n[k + 3] = high
    let input_n[k + 4] = reset_time
    let input_n[k + 5] = high
    let input_n[k + 6] = reset_time + 30p
    let c = c + 1
  end
  alter @vdp_src[pwl] = input_p
  alter @vdn_src[pwl] = input_n

  if pass eq 0
    let stop = cycles*period
    tran 5p $&stop

    * decision of each search cycle just before its reset, and the lead where it turns to q
    linearize v(q) v(qb)
    let step = time[1] - time[0]
    let last_low = search_start - search_step
    let first_high = search_start + search_count*search_step
    let j = 0
    while j < search_count
      let sample = floor(((2*j + 1)*period + reset_edge - 20p)/step + 0.5)
      let value = search_start + j*search_step
      if v(q)[sample] gt v(qb)[sample]
        if value lt first_high
          let first_high = value
        end
      else
        let last_low = value
      end
      let j = j + 1
    end
    let fine_start = 0.5*(last_low + first_high) - 0.5*(fine_count - 1)*fine_step
    echo search boundary between $&last_low and $&first_high
  else
    tran 5p 284.2n
  end
  let pass = pass + 1
end

set wr_singlescale
set wr_vecnames
wrdata arbiter.txt v(d_p) v(d_n) v(clk) v(q) v(qb) v(vdd)
.endc
.end
