Three-stage chains of every logic cell, written by tcl/chain/write_deck.tcl

* Supply every cell from one source
vdd vdd 0 {vdd}

* Drive the first stage of every chain with one edge each way
vsel sel 0 dc 0 pwl(0 0 1e-10 0 1.31e-10 1 5.1e-09 1 5.131e-09 0)
vlo lo 0 {vdd - 0.4}
ein in lo sel 0 0.4
ein_n in_n vdd sel 0 -0.4
ekin kin 0 sel 0 {vdd}

* Chain buf_a of mcml_buf_1 through A
xbias_buf_a buf_a_bias_iref buf_a_bias_vdd buf_a_vrfp buf_a_vrfn buf_a_bias_vdd 0 mcml_bias_1
xbiasref_buf_a buf_a_bias_iref buf_a_bias_vdd 0 mcml_bias_reference vdd={vdd}
xbuf_a_s1 in in_n buf_a_1 buf_a_1_n vdd buf_a_vrfp buf_a_vrfn vdd 0 mcml_buf_1
xbuf_a_l1 buf_a_1 buf_a_1_n buf_a_l1 buf_a_l1_n vdd buf_a_vrfp buf_a_vrfn vdd 0 mcml_buf_1
xbuf_a_s2 buf_a_1 buf_a_1_n buf_a_2 buf_a_2_n vdd buf_a_vrfp buf_a_vrfn vdd 0 mcml_buf_1
xbuf_a_l2 buf_a_2 buf_a_2_n buf_a_l2 buf_a_l2_n vdd buf_a_vrfp buf_a_vrfn vdd 0 mcml_buf_1
xbuf_a_s3 buf_a_2 buf_a_2_n buf_a_3 buf_a_3_n vdd buf_a_vrfp buf_a_vrfn vdd 0 mcml_buf_1
xbuf_a_l3 buf_a_3 buf_a_3_n buf_a_l3 buf_a_l3_n vdd buf_a_vrfp buf_a_vrfn vdd 0 mcml_buf_1
xbuf_a_l4 buf_a_3 buf_a_3_n buf_a_l4 buf_a_l4_n vdd buf_a_vrfp buf_a_vrfn vdd 0 mcml_buf_1

* Chain and2_a of mcml_and2_1 through A
xbias_and2_a and2_a_bias_iref and2_a_bias_vdd and2_a_vrfp and2_a_vrfn and2_a_bias_vdd 0 mcml_bias_1
xbiasref_and2_a and2_a_bias_iref and2_a_bias_vdd 0 mcml_bias_reference vdd={vdd}
xand2_a_s1 in in_n vdd lo and2_a_1 and2_a_1_n vdd and2_a_vrfp and2_a_vrfn vdd 0 mcml_and2_1
xand2_a_l1 and2_a_1 and2_a_1_n vdd lo and2_a_l1 and2_a_l1_n vdd and2_a_vrfp and2_a_vrfn vdd 0 mcml_and2_1
xand2_a_s2 and2_a_1 and2_a_1_n vdd lo and2_a_2 and2_a_2_n vdd and2_a_vrfp and2_a_vrfn vdd 0 mcml_and2_1
xand2_a_l2 and2_a_2 and2_a_2_n vdd lo and2_a_l2 and2_a_l2_n vdd and2_a_vrfp and2_a_vrfn vdd 0 mcml_and2_1
xand2_a_s3 and2_a_2 and2_a_2_n vdd lo and2_a_3 and2_a_3_n vdd and2_a_vrfp and2_a_vrfn vdd 0 mcml_and2_1
xand2_a_l3 and2_a_3 and2_a_3_n vdd lo and2_a_l3 and2_a_l3_n vdd and2_a_vrfp and2_a_vrfn vdd 0 mcml_and2_1
xand2_a_l4 and2_a_3 and2_a_3_n vdd lo and2_a_l4 and2_a_l4_n vdd and2_a_vrfp and2_a_vrfn vdd 0 mcml_and2_1

* Chain and2_b of mcml_and2_1 through B
xbias_and2_b and2_b_bias_iref and2_b_bias_vdd and2_b_vrfp and2_b_vrfn and2_b_bias_vdd 0 mcml_bias_1
xbiasref_and2_b and2_b_bias_iref and2_b_bias_vdd 0 mcml_bias_reference vdd={vdd}
xand2_b_s1 vdd lo in in_n and2_b_1 and2_b_1_n vdd and2_b_vrfp and2_b_vrfn vdd 0 mcml_and2_1
xand2_b_l1 vdd lo and2_b_1 and2_b_1_n and2_b_l1 and2_b_l1_n vdd and2_b_vrfp and2_b_vrfn vdd 0 mcml_and2_1
xand2_b_s2 vdd lo and2_b_1 and2_b_1_n and2_b_2 and2_b_2_n vdd and2_b_vrfp and2_b_vrfn vdd 0 mcml_and2_1
xand2_b_l2 vdd lo and2_b_2 and2_b_2_n and2_b_l2 and2_b_l2_n vdd and2_b_vrfp and2_b_vrfn vdd 0 mcml_and2_1
xand2_b_s3 vdd lo and2_b_2 and2_b_2_n and2_b_3 and2_b_3_n vdd and2_b_vrfp and2_b_vrfn vdd 0 mcml_and2_1
xand2_b_l3 vdd lo and2_b_3 and2_b_3_n and2_b_l3 and2_b_l3_n vdd and2_b_vrfp and2_b_vrfn vdd 0 mcml_and2_1
xand2_b_l4 vdd lo and2_b_3 and2_b_3_n and2_b_l4 and2_b_l4_n vdd and2_b_vrfp and2_b_vrfn vdd 0 mcml_and2_1

* Chain xor2_a of mcml_xor2_1 through A
xbias_xor2_a xor2_a_bias_iref xor2_a_bias_vdd xor2_a_vrfp xor2_a_vrfn xor2_a_bias_vdd 0 mcml_bias_1
xbiasref_xor2_a xor2_a_bias_iref xor2_a_bias_vdd 0 mcml_bias_reference vdd={vdd}
xxor2_a_s1 in in_n lo vdd xor2_a_1 xor2_a_1_n vdd xor2_a_vrfp xor2_a_vrfn vdd 0 mcml_xor2_1
xxor2_a_l1 xor2_a_1 xor2_a_1_n lo vdd xor2_a_l1 xor2_a_l1_n vdd xor2_a_vrfp xor2_a_vrfn vdd 0 mcml_xor2_1
xxor2_a_s2 xor2_a_1 xor2_a_1_n lo vdd xor2_a_2 xor2_a_2_n vdd xor2_a_vrfp xor2_a_vrfn vdd 0 mcml_xor2_1
xxor2_a_l2 xor2_a_2 xor2_a_2_n lo vdd xor2_a_l2 xor2_a_l2_n vdd xor2_a_vrfp xor2_a_vrfn vdd 0 mcml_xor2_1
xxor2_a_s3 xor2_a_2 xor2_a_2_n lo vdd xor2_a_3 xor2_a_3_n vdd xor2_a_vrfp xor2_a_vrfn vdd 0 mcml_xor2_1
xxor2_a_l3 xor2_a_3 xor2_a_3_n lo vdd xor2_a_l3 xor2_a_l3_n vdd xor2_a_vrfp xor2_a_vrfn vdd 0 mcml_xor2_1
xxor2_a_l4 xor2_a_3 xor2_a_3_n lo vdd xor2_a_l4 xor2_a_l4_n vdd xor2_a_vrfp xor2_a_vrfn vdd 0 mcml_xor2_1

* Chain xor2_b of mcml_xor2_1 through B
xbias_xor2_b xor2_b_bias_iref xor2_b_bias_vdd xor2_b_vrfp xor2_b_vrfn xor2_b_bias_vdd 0 mcml_bias_1
xbiasref_xor2_b xor2_b_bias_iref xor2_b_bias_vdd 0 mcml_bias_reference vdd={vdd}
xxor2_b_s1 lo vdd in in_n xor2_b_1 xor2_b_1_n vdd xor2_b_vrfp xor2_b_vrfn vdd 0 mcml_xor2_1
xxor2_b_l1 lo vdd xor2_b_1 xor2_b_1_n xor2_b_l1 xor2_b_l1_n vdd xor2_b_vrfp xor2_b_vrfn vdd 0 mcml_xor2_1
xxor2_b_s2 lo vdd xor2_b_1 xor2_b_1_n xor2_b_2 xor2_b_2_n vdd xor2_b_vrfp xor2_b_vrfn vdd 0 mcml_xor2_1
xxor2_b_l2 lo vdd xor2_b_2 xor2_b_2_n xor2_b_l2 xor2_b_l2_n vdd xor2_b_vrfp xor2_b_vrfn vdd 0 mcml_xor2_1
xxor2_b_s3 lo vdd xor2_b_2 xor2_b_2_n xor2_b_3 xor2_b_3_n vdd xor2_b_vrfp xor2_b_vrfn vdd 0 mcml_xor2_1
xxor2_b_l3 lo vdd xor2_b_3 xor2_b_3_n xor2_b_l3 xor2_b_l3_n vdd xor2_b_vrfp xor2_b_vrfn vdd 0 mcml_xor2_1
xxor2_b_l4 lo vdd xor2_b_3 xor2_b_3_n xor2_b_l4 xor2_b_l4_n vdd xor2_b_vrfp xor2_b_vrfn vdd 0 mcml_xor2_1

* Chain kit_buf_a of sg13g2_buf_1 through A
xkit_buf_a_s1 kit_buf_a_1 kin vdd 0 sg13g2_buf_1
xkit_buf_a_l1 kit_buf_a_l1 kit_buf_a_1 vdd 0 sg13g2_buf_1
xkit_buf_a_s2 kit_buf_a_2 kit_buf_a_1 vdd 0 sg13g2_buf_1
xkit_buf_a_l2 kit_buf_a_l2 kit_buf_a_2 vdd 0 sg13g2_buf_1
xkit_buf_a_s3 kit_buf_a_3 kit_buf_a_2 vdd 0 sg13g2_buf_1
xkit_buf_a_l3 kit_buf_a_l3 kit_buf_a_3 vdd 0 sg13g2_buf_1
xkit_buf_a_l4 kit_buf_a_l4 kit_buf_a_3 vdd 0 sg13g2_buf_1

* Chain kit_and2_a of sg13g2_and2_1 through A
xkit_and2_a_s1 kit_and2_a_1 kin vdd vdd 0 sg13g2_and2_1
xkit_and2_a_l1 kit_and2_a_l1 kit_and2_a_1 vdd vdd 0 sg13g2_and2_1
xkit_and2_a_s2 kit_and2_a_2 kit_and2_a_1 vdd vdd 0 sg13g2_and2_1
xkit_and2_a_l2 kit_and2_a_l2 kit_and2_a_2 vdd vdd 0 sg13g2_and2_1
xkit_and2_a_s3 kit_and2_a_3 kit_and2_a_2 vdd vdd 0 sg13g2_and2_1
xkit_and2_a_l3 kit_and2_a_l3 kit_and2_a_3 vdd vdd 0 sg13g2_and2_1
xkit_and2_a_l4 kit_and2_a_l4 kit_and2_a_3 vdd vdd 0 sg13g2_and2_1

* Chain kit_and2_b of sg13g2_and2_1 through B
xkit_and2_b_s1 kit_and2_b_1 vdd kin vdd 0 sg13g2_and2_1
xkit_and2_b_l1 kit_and2_b_l1 vdd kit_and2_b_1 vdd 0 sg13g2_and2_1
xkit_and2_b_s2 kit_and2_b_2 vdd kit_and2_b_1 vdd 0 sg13g2_and2_1
xkit_and2_b_l2 kit_and2_b_l2 vdd kit_and2_b_2 vdd 0 sg13g2_and2_1
xkit_and2_b_s3 kit_and2_b_3 vdd kit_and2_b_2 vdd 0 sg13g2_and2_1
xkit_and2_b_l3 kit_and2_b_l3 vdd kit_and2_b_3 vdd 0 sg13g2_and2_1
xkit_and2_b_l4 kit_and2_b_l4 vdd kit_and2_b_3 vdd 0 sg13g2_and2_1

* Chain kit_xor2_a of sg13g2_xor2_1 through A
xkit_xor2_a_s1 kit_xor2_a_1 kin 0 vdd 0 sg13g2_xor2_1
xkit_xor2_a_l1 kit_xor2_a_l1 kit_xor2_a_1 0 vdd 0 sg13g2_xor2_1
xkit_xor2_a_s2 kit_xor2_a_2 kit_xor2_a_1 0 vdd 0 sg13g2_xor2_1
xkit_xor2_a_l2 kit_xor2_a_l2 kit_xor2_a_2 0 vdd 0 sg13g2_xor2_1
xkit_xor2_a_s3 kit_xor2_a_3 kit_xor2_a_2 0 vdd 0 sg13g2_xor2_1
xkit_xor2_a_l3 kit_xor2_a_l3 kit_xor2_a_3 0 vdd 0 sg13g2_xor2_1
xkit_xor2_a_l4 kit_xor2_a_l4 kit_xor2_a_3 0 vdd 0 sg13g2_xor2_1

* Chain kit_xor2_b of sg13g2_xor2_1 through B
xkit_xor2_b_s1 kit_xor2_b_1 0 kin vdd 0 sg13g2_xor2_1
xkit_xor2_b_l1 kit_xor2_b_l1 0 kit_xor2_b_1 vdd 0 sg13g2_xor2_1
xkit_xor2_b_s2 kit_xor2_b_2 0 kit_xor2_b_1 vdd 0 sg13g2_xor2_1
xkit_xor2_b_l2 kit_xor2_b_l2 0 kit_xor2_b_2 vdd 0 sg13g2_xor2_1
xkit_xor2_b_s3 kit_xor2_b_3 0 kit_xor2_b_2 vdd 0 sg13g2_xor2_1
xkit_xor2_b_l3 kit_xor2_b_l3 0 kit_xor2_b_3 vdd 0 sg13g2_xor2_1
xkit_xor2_b_l4 kit_xor2_b_l4 0 kit_xor2_b_3 vdd 0 sg13g2_xor2_1

.control
* Run on one thread
set num_threads=1
save v(in) v(in_n) v(kin) v(buf_a_1) v(buf_a_1_n) v(buf_a_2) v(buf_a_2_n) v(buf_a_3) v(buf_a_3_n) v(and2_a_1) v(and2_a_1_n) v(and2_a_2) v(and2_a_2_n) v(and2_a_3) v(and2_a_3_n) v(and2_b_1) v(and2_b_1_n) v(and2_b_2) v(and2_b_2_n) v(and2_b_3) v(and2_b_3_n) v(xor2_a_1) v(xor2_a_1_n) v(xor2_a_2) v(xor2_a_2_n) v(xor2_a_3) v(xor2_a_3_n) v(xor2_b_1) v(xor2_b_1_n) v(xor2_b_2) v(xor2_b_2_n) v(xor2_b_3) v(xor2_b_3_n) v(kit_buf_a_1) v(kit_buf_a_2) v(kit_buf_a_3) v(kit_and2_a_1) v(kit_and2_a_2) v(kit_and2_a_3) v(kit_and2_b_1) v(kit_and2_b_2) v(kit_and2_b_3) v(kit_xor2_a_1) v(kit_xor2_a_2) v(kit_xor2_a_3) v(kit_xor2_b_1) v(kit_xor2_b_2) v(kit_xor2_b_3)
set wr_singlescale
set wr_vecnames
option numdgt=9

* Solve the settled levels of both input states
dc vsel 0 1 1
wrdata chain_levels.txt v(in) v(in_n) v(kin) v(buf_a_1) v(buf_a_1_n) v(buf_a_2) v(buf_a_2_n) v(buf_a_3) v(buf_a_3_n) v(and2_a_1) v(and2_a_1_n) v(and2_a_2) v(and2_a_2_n) v(and2_a_3) v(and2_a_3_n) v(and2_b_1) v(and2_b_1_n) v(and2_b_2) v(and2_b_2_n) v(and2_b_3) v(and2_b_3_n) v(xor2_a_1) v(xor2_a_1_n) v(xor2_a_2) v(xor2_a_2_n) v(xor2_a_3) v(xor2_a_3_n) v(xor2_b_1) v(xor2_b_1_n) v(xor2_b_2) v(xor2_b_2_n) v(xor2_b_3) v(xor2_b_3_n) v(kit_buf_a_1) v(kit_buf_a_2) v(kit_buf_a_3) v(kit_and2_a_1) v(kit_and2_a_2) v(kit_and2_a_3) v(kit_and2_b_1) v(kit_and2_b_2) v(kit_and2_b_3) v(kit_xor2_a_1) v(kit_xor2_a_2) v(kit_xor2_a_3) v(kit_xor2_b_1) v(kit_xor2_b_2) v(kit_xor2_b_3)

* Time both edges through every chain
tran 5e-12 10.1e-9 0 5e-12
wrdata chain.txt v(in) v(in_n) v(kin) v(buf_a_1) v(buf_a_1_n) v(buf_a_2) v(buf_a_2_n) v(buf_a_3) v(buf_a_3_n) v(and2_a_1) v(and2_a_1_n) v(and2_a_2) v(and2_a_2_n) v(and2_a_3) v(and2_a_3_n) v(and2_b_1) v(and2_b_1_n) v(and2_b_2) v(and2_b_2_n) v(and2_b_3) v(and2_b_3_n) v(xor2_a_1) v(xor2_a_1_n) v(xor2_a_2) v(xor2_a_2_n) v(xor2_a_3) v(xor2_a_3_n) v(xor2_b_1) v(xor2_b_1_n) v(xor2_b_2) v(xor2_b_2_n) v(xor2_b_3) v(xor2_b_3_n) v(kit_buf_a_1) v(kit_buf_a_2) v(kit_buf_a_3) v(kit_and2_a_1) v(kit_and2_a_2) v(kit_and2_a_3) v(kit_and2_b_1) v(kit_and2_b_2) v(kit_and2_b_3) v(kit_xor2_a_1) v(kit_xor2_a_2) v(kit_xor2_a_3) v(kit_xor2_b_1) v(kit_xor2_b_2) v(kit_xor2_b_3)
.endc
.end
