aarom bitline and data-line capacitance against voltage: ac on copies of each net's devices
.include header.spice
.include caps.inc

* every measured node sits on vfollow through its own 0 v, ac 1 source; its current's
* imaginary part over 2 pi f is the node's capacitance to everything held
.control
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < v_count
  let bias = k*v_step
  alter vfollow dc = $&bias
  ac lin 1 $&f_cap $&f_cap
  wrdata caps.txt all
  let k = k + 1
end
.endc
.end
