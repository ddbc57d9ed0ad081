* mode_logic_truth.sp    Truth table of the mode logic

.param pdv=0 testv=0 prev=0 pre4v=0
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VPD   pd    0 {vdd*pdv}
VTEST test  0 {vdd*testv}
VTB   testb 0 {vdd*(1-testv)}
VPRE  pre   0 {vdd*prev}
VPRE4 pre4  0 {vdd*pre4v}
XL vdda vddd 0 pd test testb pre pre4 eng2a preg2a preg4 arm armd mode_logic

.control
set num_threads=1
let failures = 0
let row = 0
while row < 16
  let p = floor(row/8)
  let t = floor(row/4) - 2*floor(row/8)
  let r = floor(row/2) - 2*floor(row/4)
  let r4 = row - 2*floor(row/2)
  alterparam pdv = $&p
  alterparam testv = $&t
  alterparam prev = $&r
  alterparam pre4v = $&r4
  reset
  op
  let want_en = (1-p)*(1-t)
  let want_g2 = r4*(1-t)
  let want_g4 = (r + r4) gt 0
  let want_arm = t*(1-p)*(1-r)
  let got_en = v(eng2a) gt v(vdda)/2
  let got_g2 = v(preg2a) gt v(vdda)/2
  let got_g4 = v(preg4) gt v(vdda)/2
  let got_arm = v(arm) gt v(vdda)/2
  let got_armd = v(armd) gt v(vddd)/2
  let bad = abs(got_en - want_en) + abs(got_g2 - want_g2) + abs(got_g4 - want_g4) + abs(got_arm - want_arm) + abs(got_armd - want_arm)
  let failures = failures + bad
  let row = row + 1
end
echo "failures = $&failures"
.endc
.end
