* stability bench: loop gain of every feedback loop of the mirror and comparator, at 31 uA and 1.1 mA, both ranges
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_msb_array.spice
.include ../analog/unasteer_lsb_array.spice
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice
.include benches/stability_open.inc

* Each loop is opened at a gate inside a generated copy of its block and closed again through a probe, so the
* operating point and every load stay as built. A probe is an ammeter from the loop side into a junction, a
* voltage source from the junction to the opened gates and a current source into the junction; two AC runs
* inject voltage and current in turn (Middlebrook's double injection). The comparator's difference loop is
* driven at XA and XB in opposite phase, and its common-mode loop at the sinks' gate NG.

Vdd vdd 0 {vdd}

* bias from the reference current; each range in turn
.param range_high=1
IREF vdd iref 50u
RREF vdd iref 10meg
Vrange range_s 0 {range_high*vdd}
Rrange range_s range 1k
Xbias iref range vbn vbc vbp vdd 0 unasteer_bias

* Both arrays load CALA and CALB as the core wires them, every source steered to OUTP, so CALA and CALB see
* the open calibration switches of every source and the drawn array's wiring. The routed current per side
* comes from a sink beside them: 31 uA as in the offset and SUB steps, 1.1 mA as in the MSB 512 step.
VONE one 0 {vdd}
VZERO zero 0 0
XMSB outp outn calaw calbw vbn vbc one zero zero zero one zero zero zero one zero zero zero one
+ zero zero zero one zero zero zero 0 unasteer_msb_array
XLSB outp outn calaw calbw vbn vbc one zero zero zero one zero zero zero one zero zero zero one
+ zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero
+ zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero 0
+ unasteer_lsb_array
RLP vdd outp 25
CLP outp 0 1p
RLN vdd outn 25
CLN outn 0 1p

* wiring between the blocks, as in the core
XCW_OUTP outp 0 cparasitic c=80f
XCW_OUTN outn 0 cparasitic c=80f
XCW_CALA calaw 0 cparasitic c=60f
XCW_CALB calbw 0 cparasitic c=60f
XCW_VBN vbn 0 cparasitic c=40f
XCW_VBC vbc 0 cparasitic c=40f
XCW_VBP vbp 0 cparasitic c=30f

* ammeters between the mirror and its load: the AC current into the arrays and the wire over the voltage at
* CALA gives the load's capacitance, printed as load_*_pf at 10 MHz in the calibration loops' runs
Vla cala calaw 0
Vlb calb calbw 0

* mirror enabled, comparator in reset or integrating (STROBE high, LATCH low)
.param high=0 strobed=0
.param icm={high > 0.5 ? 1.1m : 31u}
Bcala cala 0 I = {icm}
Bcalb calb 0 I = {icm}
Ren vdd en 1k
Vstb strobe_s 0 {strobed*vdd}
Rstb strobe_s strobe 1k
Xmirror cala calb ina inb en vbp vdd 0 ya ya_o za za_o yb yb_o zb zb_o mirror_open
Xcomp ina inb en strobe 0 0 0 0 0 0 0 0 decide vbp vdd 0 ng ng_o xa xa_o xb xb_o comparator_open
Cdec decide 0 5f

* Without these hints the operating point at 1.1 mA fails to converge (gmin and source stepping both fail).
.nodeset v(cala)={vdd - 0.15} v(calb)={vdd - 0.15} v(ina)=0.3 v(inb)=0.3 v(xa)=0.6 v(xb)=0.6

* probes
Vxya ya jya 0
Vvya jya ya_o dc 0 ac 0
Iiya 0 jya dc 0 ac 0
Vxza za jza 0
Vvza jza za_o dc 0 ac 0
Iiza 0 jza dc 0 ac 0
Vxyb yb jyb 0
Vvyb jyb yb_o dc 0 ac 0
Iiyb 0 jyb dc 0 ac 0
Vxzb zb jzb 0
Vvzb jzb zb_o dc 0 ac 0
Iizb 0 jzb dc 0 ac 0
Vxxa xa jxa 0
Vvxa jxa xa_o dc 0 ac 0
Iixa 0 jxa dc 0 ac 0
Vxxb xb jxb 0
Vvxb jxb xb_o dc 0 ac 0
Iixb 0 jxb dc 0 ac 0
Vxng ng jng 0
Vvng jng ng_o dc 0 ac 0
Iing 0 jng dc 0 ac 0

.control
set worst = 180
set worst_input = 180
set input_seen = 0
set worst_load = 0
foreach range_high 1 0
  alterparam range_high = $range_high
  * ngspice reads a word such as 2ma as a number, so the labels name the range as r2 and r05
  set span = r2
  if $range_high eq 0
    set span = r05
  end

  foreach strobed 0 1
    foreach high 0 1
      alterparam strobed = $strobed
      alterparam high = $high
      reset
      * In reset XA and XB are shorted, so the difference loop is only opened while integrating.
      set loops = ( cal_a cal_b copy_a copy_b cm )
      if $strobed eq 1
        set loops = ( cal_a cal_b copy_a copy_b cm diff )
      end
      foreach loop $loops
        * probe sites; the second site of the difference loop is driven in opposite phase
        set sites = ( ng )
        strcmp is_diff $loop diff
        if $is_diff eq 0
          set sites = ( xa xb )
        end
        strcmp differs $loop cal_a
        if $differs eq 0
          set sites = ( ya )
        end
        strcmp differs $loop cal_b
        if $differs eq 0
          set sites = ( yb )
        end
        strcmp differs $loop copy_a
        if $differs eq 0
          set sites = ( za )
        end
        strcmp differs $loop copy_b
        if $differs eq 0
          set sites = ( zb )
        end
        * voltage injection: returned over applied voltage
        foreach site $sites
          alter vv{$site} acmag = 1
        end
        if $is_diff eq 0
          alter vvxb acphase = 180
          alter iixb acphase = 180
        end
        set before = $curplot
        ac dec 40 1k 20g
        strcmp stale $curplot $before
        let vret = 0*frequency
        let vapp = 0*frequency
        foreach site $sites
          let sign = 1
          strcmp second $site xb
          if $second eq 0
            let sign = -1
          end
          let vret = vret + sign*v({$site})
          let vapp = vapp + sign*v({$site}_o)
        end
        let tv = -vret/vapp
        set voltage_plot = $curplot

        * the load on the injected side, in the calibration loops' runs at 31 uA
        if $high eq 0
          if $strobed eq 0
            strcmp not_a $loop cal_a
            strcmp not_b $loop cal_b
            set side = none
            if $not_a eq 0
              set side = a
            end
            if $not_b eq 0
              set side = b
            end
            strcmp no_side $side none
            if $no_side ne 0
              * load measurement: from here
              * A failed line keeps an old vector, so none is left for it to keep.
              unlet load_f
              unlet load_pf
              let load_f = imag(i(vl{$side}) / v(cal{$side})) / (2 * pi * frequency) * 1e12
              meas ac load_pf find load_f at=10e6
              let load_{$side}_{$span}_pf = load_pf
              print load_{$side}_{$span}_pf
              * load measurement: to here
              if load_pf > $worst_load
                set worst_load = $&load_pf
              end
            end
          end
        end
        foreach site $sites
          alter vv{$site} acmag = 0
          alter ii{$site} acmag = 1
        end

        * current injection: current from the loop side over current into the opened gates
        set before = $curplot
        ac dec 40 1k 20g
        strcmp stale_too $curplot $before
        let iret = 0*frequency
        let igat = 0*frequency
        foreach site $sites
          let sign = 1
          strcmp second $site xb
          if $second eq 0
            let sign = -1
          end
          let iret = iret + sign*i(vx{$site})
          let igat = igat + sign*i(vv{$site})
        end
        let ti = -iret/igat
        let tv = {$voltage_plot}.tv
        let loopgain = (tv*ti - 1)/(tv + ti + 2)
        let gain_db = db(loopgain)
        let phase = 180/pi*cph(loopgain)

        * unity gain at the last downward crossing; a loop that never reaches 0 dB has no margin to lose
        * A failed operating point leaves the previous plot in place, which counts as no margin at all.
        let margin = 180
        let unity_mhz = 0
        if $stale eq 0
          let margin = -999
        end
        if $stale_too eq 0
          let margin = -999
        end
        if gain_db[0] > 0
          let unity_hz = -1
          let phase_at = -1000
          meas ac unity_hz when gain_db=0 fall=last
          meas ac phase_at find phase at=unity_hz
          let margin = 180 + phase_at
          let unity_mhz = unity_hz/1e6
        end
        set state = reset
        if $strobed eq 1
          set state = strobed
        end
        set level = i31u
        if $high eq 1
          set level = i1m1
        end
        set label = {$loop}_{$state}_{$level}_{$span}
        let pm_{$label}_deg = margin
        let ugf_{$label}_mhz = unity_mhz
        let dc_{$label}_db = real(gain_db[0])
        print pm_{$label}_deg ugf_{$label}_mhz dc_{$label}_db
        if margin < $worst
          set worst = $&margin
        end
        * the regulated inputs at the offset and SUB steps' level, held by a row of their own
        * input margin: from here
        strcmp not_a $loop cal_a
        strcmp not_b $loop cal_b
        if $high eq 0
          if $not_a eq 0
            set input_seen = 1
            if margin < $worst_input
              set worst_input = $&margin
            end
          end
          if $not_b eq 0
            set input_seen = 1
            if margin < $worst_input
              set worst_input = $&margin
            end
          end
        end
        * input margin: to here

        foreach site $sites
          alter ii{$site} acmag = 0
        end
        if $is_diff eq 0
          alter vvxb acphase = 0
          alter iixb acphase = 0
        end
        destroy $voltage_plot
      end
    end
  end

end

let phase_margin_deg = $worst
let cal_load_pf = $worst_load
print cal_load_pf
* input margin figure: from here
* printed only once an input loop has been measured, so that a bench without one gives no figure
if $input_seen eq 1
  let input_margin_31u_deg = $worst_input
  print input_margin_31u_deg
end
* input margin figure: to here
print phase_margin_deg
.endc
.end
