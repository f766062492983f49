Filter start-up from a supply ramp
.include harness.spice
.param f0code=31 qcode=7 mode=1

* supply ramped in 1 us
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vmid mid 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
Vsig sig mid dc 0

* inverter input for one bit of a code, low for a one bit
.func pinlow(code, bit) {vdd*(1 - floor(code/pow(2,bit)) + 2*floor(code/pow(2,bit+1)))}

* mode pins ramped with the supply
vmode_2n mode_2n 0 dc {pinlow(mode,2)} pwl(0 0 1u {pinlow(mode,2)})
vmode_1n mode_1n 0 dc {pinlow(mode,1)} pwl(0 0 1u {pinlow(mode,1)})
vmode_0n mode_0n 0 dc {pinlow(mode,0)} pwl(0 0 1u {pinlow(mode,0)})

* second reference into a diode load, for the master current
Xmaster iref_master vdd 0 bias_cgm
Vmaster iref_master master_load 0
XLM master_load master_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ as the f0 DAC's input diode

* OTA2 and OTA3 sit in the extracted loop, so copy their tails from the ib nodes outside it.
* The unity buffers keep a second tail's gate off the node, which would slow it.
Eib2 ib2_copy 0 xdut.xfilter.if2 0 1
Eib3 ib3_copy 0 xdut.xfilter.if3 0 1
Xcopy2 copy2 ib2_copy 0 0 sky130_fd_pr__nfet_01v8 w=51.2 l=2 nf=8 ad=7.424 as=9.28 pd=53.52 ps=66.9 $ as the ota tail
Xcopy3 copy3 ib3_copy 0 0 sky130_fd_pr__nfet_01v8 w=51.2 l=2 nf=8 ad=7.424 as=9.28 pd=53.52 ps=66.9 $ as the ota tail
Vcopy2 mid copy2 0
Vcopy3 mid copy3 0

.control
set num_threads=1

* Band-pass runs hold Q code 7, where slice a alone is on.
* All-pass runs take Q code 16, the lowest code with every slice on, so each slice starts at its least current.
set runs = ( bp31 bp8 ap31 ap8 )
set modes = ( 1 1 4 4 )
set f0codes = ( 31 8 31 8 )
set qcodes = ( 7 7 16 16 )
set bp_tails = ( ota4a ota2 ota3 )
set ap_tails = ( ota1b ota1c ota4a ota4b ota4c ota5a ota5b ota5c ota2 ota3 )

set latest = 0
let k = 1
foreach run $runs
  alterparam mode=$modes[$&k]
  alterparam f0code=$f0codes[$&k]
  alterparam qcode=$qcodes[$&k]
  reset
  save i(vmaster) i(vcopy2) i(vcopy3)
  save @m.xdut.xfilter.xota1b.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfilter.xota1c.xmt.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xota4.xsega.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota4.xsegb.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota4.xsegc.xmt.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xfilter.xota5a.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfilter.xota5b.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfilter.xota5c.xmt.msky130_fd_pr__nfet_01v8[id]

  * live operating point, then the ramp
  op
  set op_plot = $curplot
  tran 10n 30u
  set tran_plot = $curplot

  * name the tails alike in both plots
  foreach plot $op_plot $tran_plot
    setplot $plot
    let master = i(vmaster)
    let ota1b = @m.xdut.xfilter.xota1b.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota1c = @m.xdut.xfilter.xota1c.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota4a = @m.xdut.xota4.xsega.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota4b = @m.xdut.xota4.xsegb.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota4c = @m.xdut.xota4.xsegc.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota5a = @m.xdut.xfilter.xota5a.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota5b = @m.xdut.xfilter.xota5b.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota5c = @m.xdut.xfilter.xota5c.xmt.msky130_fd_pr__nfet_01v8[id]
    let ota2 = i(vcopy2)
    let ota3 = i(vcopy3)
  end

  * final level, the mean over the last microsecond
  let last = length(time) - 1
  let first = floor(length(time)*(1 - mean(time ge 29u)) + 0.5)

  * master current and its live check, from the first run only
  if k eq 1
    let iref_op_ua = {$op_plot}.master*1e6
    let iref_final = mean(master[$&first,$&last])
    let iref_ua = iref_final*1e6
    let live_err_pct = 100*abs(iref_ua - iref_op_ua)/max(abs(iref_op_ua), 1e-6)
    print iref_op_ua iref_ua live_err_pct

    * A start-up that stays dead is steady too, so time the 2% band only for a live state.
    let master_settle_us = 1000
    if (iref_op_ua gt 5) and (iref_op_ua lt 20) and (live_err_pct lt 2)
      let dev = abs(master - iref_final)/abs(iref_final)
      meas tran t_master when dev=0.02 cross=last
      let master_settle_us = t_master*1e6
    end
    print master_settle_us
  end

  * tails that this run turns on
  if $modes[$&k] eq 4
    set tails = ( $ap_tails )
  else
    set tails = ( $bp_tails )
  end

  * time each tail into its 2% band, if it came up to its operating point
  foreach tail $tails
    let current = $tail
    let op_current = {$op_plot}.{$tail}
    let final = mean(current[$&first,$&last])
    let live_pct = 100*abs(final - op_current)/max(abs(op_current), 1e-12)
    let time_us = 1000
    if (op_current gt 1u) and (live_pct lt 2)
      let dev = abs(current - final)/abs(final)
      meas tran t_{$tail}_{$run} when dev=0.02 cross=last
      let time_us = t_{$tail}_{$run}*1e6
    else
      echo {$tail} in run {$run} is not live: $&op_current A at the operating point, $&live_pct % off at the end
    end
    echo {$tail}_{$run}_us = $&time_us
    let later = max($latest, time_us)
    set latest = "$&later"
  end

  let k = k + 1
end

* latest tail over every run
let settle_us = $latest
print settle_us
.endc
.end
