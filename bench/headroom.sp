saturation headroom of the OTA, CMFB, servo and bias at rest and at the swing ends
* servo.sp is included here because the deck instantiates its inner
* subcircuits, which signoff does not supply as cells.
.include $ROOT/netlist/servo.sp
.include $ROOT/bench/settings.inc

* supply, bias and servo tuning
vdd vdd 0 {vdd}
iib vdd ibias 5u
iitf vdd itune {itune_fast}
iits vdd itune {itune_slow}
xbias ibias vcm ib_ota ib_cmfb ib_servo vrfb vdd 0 bias

* servo running
vlo lo 0 0
vhi hi 0 {vdd}
rhold lo hold {rdrive}
rholdb hi hold_b {rdrive}

* OTA and CMFB from the core's leaf cells
* The extracted core renames its devices, so the deck builds the core from its
* leaf cells, whose devices keep the schematic names that the margin loop reads
* (@m.xota.xmp3.<model>[vds]). The choppers carry no DC current and are left
* out. Capacitance-only extraction leaves the operating point as it is.
xota gp gn outp outn cmc ib_ota vdd 0 ota
xcmfb outp outn vcm cmc ib_cmfb vdd 0 cmfb
cloadp outp 0 5p
cloadn outn 0 5p

* DC feedback that holds the outputs at vcm +- swing
* At DC the loop is closed by Rfb through CH_fb; the sources add the offset
* that the 1 kHz signal gives the outputs at its peaks.
vswp gpx outn dc 0
vswn outp gnx dc 0
rswp gpx gp {rdrive}
rswn gnx gn {rdrive}

* servo on the main outputs, its amplifier opened at the summing nodes
xnet outp outn sp sn op on hpp hpn hold hold_b itune vcm vdd 0 servo_network
xsota sp sn op on cms_o cms_o vcm ib_servo vdd 0 servo_ota
* Chp toggled between hpp and hpn at every 10 us edge loads them as 5 MOhm.
rchp hpp hpn 5meg

* DC feedback that holds the servo outputs at vcm +- correction
* The amplifier inverts, so each summing node follows its own side.
vcrp hpp spx dc 0
vcrn snx hpn dc 0
rcrp spx sp {rdrive}
rcrn snx sn {rdrive}

.control
* devices meant to be saturated, by model
* Left out: switches, Rint's pseudo-resistors, diode-connected devices, whose
* vds is their own vgs, the bias block's self-cascode bottoms (xmr0, xmo0,
* xmc0, xms0), which run in triode under their wide tops, and the lower
* devices of its series strings (xmf2 to xmf4, xmq2 to xmq4), where only the
* drain-end device of each string saturates.
set nlvt = ( xota.xmnb1 xota.xmnb2 xota.xmnb3 xota.xmn1 xota.xmn2 xota.xmn3 xota.xmn4 xota.xmn5 xota.xmn6 )
set nlvt = ( $nlvt xcmfb.xmta1 xcmfb.xmta2 xcmfb.xmtb1 xcmfb.xmtb2 xcmfb.xma1 xcmfb.xma2 xcmfb.xmb1 xcmfb.xmb2 xcmfb.xmnc )
set nlvt = ( $nlvt xsota.xmn3 xsota.xmn4 )
set nlvt = ( $nlvt xbias.xmo1 xbias.xmc1 xbias.xms1 xbias.xmf1 )
set plvt = ( xota.xmpb1 xota.xmpb2 xota.xmpt xota.xmp1 xota.xmp2 xota.xmp3 xota.xmp4 xota.xmp5 xota.xmp6 )
set plvt = ( $plvt xcmfb.xmpi1 xcmfb.xmpc xcmfb.xmpd )
set plvt = ( $plvt xsota.xmp1 xsota.xmp2 xsota.xmq1 xsota.xmq2 xsota.xmp5 xsota.xmp6 xsota.xmc1 xsota.xmc2 )
set nstd = ( xsota.xmna xsota.xmnd xsota.xml1 xsota.xml2 xsota.xmn1 xsota.xmn2 xsota.xmn5 xsota.xmn6 xsota.xmcn xsota.xmen )
set nstd = ( $nstd xsota.xmx1 xsota.xmx2 xnet.xbias.xmt2 )
set pstd = ( xsota.xmpb xsota.xmpa xsota.xmpt xsota.xmqt xsota.xmp3 xsota.xmp4 xsota.xmct xbias.xmq1 )
set cells = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )

* output swing per side at the signal's peaks, servo correction per side
set swing = 0.2
set correction = 0.26

* Rint's current sources at the swing ends are printed apart for each setting.
* At the fast setting the lvt diode above each sink needs about 0.61 V at
* ss_cold, so at a 0.61 V low peak the input-end sinks fall into triode; that
* margin, headroom_swing_fast_mv, has its own row.
let ifast = @iitf[dc]
let islow = @iits[dc]
let rest_mv = 1e6
let swing_mv = 1e6
let swing_fast_mv = 1e6
foreach fast 1 0
  let itf = ifast*$fast
  let its = islow*(1-$fast)
  alter iitf dc=$&itf
  alter iits dc=$&its
  set setting = slow
  if $fast = 1
    set setting = fast
  end
  foreach main 0 -$swing $swing
  foreach servo 0 -$correction $correction
    alter vswp dc=$main
    alter vswn dc=$main
    alter vcrp dc=$servo
    alter vcrn dc=$servo
    op

    * least vds - vdsat in this state
    let least = 1e6
    set least_name = none
    foreach dev $nlvt
      let m = 1e3*(abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if m < least
        let least = m
        set least_name = $dev
      end
    end
    foreach dev $plvt
      let m = 1e3*(abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if m < least
        let least = m
        set least_name = $dev
      end
    end
    foreach dev $nstd
      let m = 1e3*(abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds])-abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
      if m < least
        let least = m
        set least_name = $dev
      end
    end
    foreach dev $pstd
      let m = 1e3*(abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds])-abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
      if m < least
        let least = m
        set least_name = $dev
      end
    end

    * Rint's current sources, 14 cells a side
    let rint = 1e6
    set rint_name = none
    foreach side xrp xrn
      foreach cell $cells
        let m = 1e3*(abs(@m.xnet.{$side}.xc{$cell}.xsrc.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xnet.{$side}.xc{$cell}.xsrc.msky130_fd_pr__pfet_01v8[vdsat]))
        if m < rint
          let rint = m
          set rint_name = xnet.{$side}.xc{$cell}.xsrc
        end
        let m = 1e3*(abs(@m.xnet.{$side}.xc{$cell}.xsnk.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xnet.{$side}.xc{$cell}.xsnk.msky130_fd_pr__nfet_01v8[vdsat]))
        if m < rint
          let rint = m
          set rint_name = xnet.{$side}.xc{$cell}.xsnk
        end
      end
    end

    * check the outputs reached the set swing
    let out_error = abs(v(outp)-v(outn)-2*$main) + abs(v(hpp)-v(hpn)-2*$servo)
    if out_error > 0.01
      echo "headroom: outputs missed the set point by $&out_error V"
      quit 1
    end

    echo "$setting setting, main $main V, servo $servo V: least margin $&least mV at $least_name, Rint $&rint mV at $rint_name"
    if abs($main) + abs($servo) = 0 | $fast = 0
      if rint < least
        let least = rint
        set least_name = $rint_name
      end
    else
      if rint < swing_fast_mv
        let swing_fast_mv = rint
        set swing_fast_name = $rint_name
      end
    end
    if abs($main) + abs($servo) = 0
      if least < rest_mv
        let rest_mv = least
        set rest_name = $least_name
      end
    else
      if least < swing_mv
        let swing_mv = least
        set swing_name = $least_name
      end
    end
  end
  end
end

echo "least margin at rest at $rest_name"
echo "least margin at the swing ends at $swing_name"
echo "least margin of Rint at the swing ends, fast setting, at $swing_fast_name"
echo "headroom_rest_mv = $&rest_mv"
echo "headroom_swing_mv = $&swing_mv"
echo "headroom_swing_fast_mv = $&swing_fast_mv"
.endc
.end
