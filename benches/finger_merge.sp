Heron finger merge bench: seven 5 um fingers as single instances, as one nf instance and as one group

.param vgate=0.7

vdd vdd 0 {vdd}
vdrain drain 0 0.9
vg gate 0 {vgate}

* seven single fingers
xs1 ds gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xs2 ds gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xs3 ds gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xs4 ds gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xs5 ds gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xs6 ds gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xs7 ds gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
vsingle drain ds 0

* one seven-finger instance
xnf dn gate 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
vnf drain dn 0

* one finger with m and mult
xgroup dg gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457 m=7 mult=7
vgroup drain dg 0

.control
set num_threads=1
foreach tag 70 85
  let gate = $tag/100
  alterparam vgate = $&gate
  reset
  op
  let single = 1e6*i(vsingle)
  let nf_error = 100*(i(vnf)/i(vsingle) - 1)
  let group_error = 100*(i(vgroup)/i(vsingle) - 1)
  let group = 1e6*i(vgroup)
  echo "single_ua_0g$tag = $&single"
  echo "group_ua_0g$tag = $&group"
  echo "nf_error_pct_0g$tag = $&nf_error"
  echo "group_error_pct_0g$tag = $&group_error"
end
.endc
.end
