core_settle: phase and preamp residue at the strobe after a large step
* ============================================================================
* core_settle.sp: phase residue at the strobe, both speed modes
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd  = 1.8
.param vddd = 1.8
.option temp = 27
.csparam vdd = {vdd}

* ----------------------------------------------------------------------------
* Run settings
* ----------------------------------------------------------------------------
* static = 1 holds clk high for the whole run, so the held node follows a
* slow ramp and the phases give their settled transfer. A held pulse source
* still sets breakpoints at every edge, so the static run stretches the
* period beyond the run instead.
.param cycle       = 5n
.param static      = 0
.param period      = {static ? 100u : cycle}
.param speed_level = {vdd}
.param ramp_time   = 7.4u
.param first_level = {vrefl_level + 40 * lsb}

.include converter.inc

* ----------------------------------------------------------------------------
* Input steps
* ----------------------------------------------------------------------------
* After four cycles on the first level, vin alternates between a far level
* and a crossing of one phase. Phase p is stepped from 24 LSB above onto its
* crossing at p + 16, then from 24 LSB below onto p + 32, so the far level
* sits on a fold peak of that phase. Each level is set up in mid-hold of the
* sample before, so the sampler sees it from the start of tracking.
* vramp adds the slow ramp of the static run and stays at zero otherwise.
vin     vin_r   0       pwl(0 {vrefl_level + 40 * lsb}
+ {(4 - 0.25) * period}  {vrefl_level + 40 * lsb} {(4 - 0.25) * period + 100p} {vrefl_level + 16 * lsb}
+ {(5 - 0.25) * period}  {vrefl_level + 16 * lsb} {(5 - 0.25) * period + 100p} {vrefl_level +  8 * lsb}
+ {(6 - 0.25) * period}  {vrefl_level +  8 * lsb} {(6 - 0.25) * period + 100p} {vrefl_level + 32 * lsb}
+ {(7 - 0.25) * period}  {vrefl_level + 32 * lsb} {(7 - 0.25) * period + 100p} {vrefl_level + 41 * lsb}
+ {(8 - 0.25) * period}  {vrefl_level + 41 * lsb} {(8 - 0.25) * period + 100p} {vrefl_level + 17 * lsb}
+ {(9 - 0.25) * period}  {vrefl_level + 17 * lsb} {(9 - 0.25) * period + 100p} {vrefl_level +  9 * lsb}
+ {(10 - 0.25) * period} {vrefl_level +  9 * lsb} {(10 - 0.25) * period + 100p} {vrefl_level + 33 * lsb}
+ {(11 - 0.25) * period} {vrefl_level + 33 * lsb} {(11 - 0.25) * period + 100p} {vrefl_level + 42 * lsb}
+ {(12 - 0.25) * period} {vrefl_level + 42 * lsb} {(12 - 0.25) * period + 100p} {vrefl_level + 18 * lsb}
+ {(13 - 0.25) * period} {vrefl_level + 18 * lsb} {(13 - 0.25) * period + 100p} {vrefl_level + 10 * lsb}
+ {(14 - 0.25) * period} {vrefl_level + 10 * lsb} {(14 - 0.25) * period + 100p} {vrefl_level + 34 * lsb}
+ {(15 - 0.25) * period} {vrefl_level + 34 * lsb} {(15 - 0.25) * period + 100p} {vrefl_level + 43 * lsb}
+ {(16 - 0.25) * period} {vrefl_level + 43 * lsb} {(16 - 0.25) * period + 100p} {vrefl_level + 19 * lsb}
+ {(17 - 0.25) * period} {vrefl_level + 19 * lsb} {(17 - 0.25) * period + 100p} {vrefl_level + 11 * lsb}
+ {(18 - 0.25) * period} {vrefl_level + 11 * lsb} {(18 - 0.25) * period + 100p} {vrefl_level + 35 * lsb}
+ {(19 - 0.25) * period} {vrefl_level + 35 * lsb} {(19 - 0.25) * period + 100p} {vrefl_level + 44 * lsb}
+ {(20 - 0.25) * period} {vrefl_level + 44 * lsb} {(20 - 0.25) * period + 100p} {vrefl_level + 20 * lsb}
+ {(21 - 0.25) * period} {vrefl_level + 20 * lsb} {(21 - 0.25) * period + 100p} {vrefl_level + 12 * lsb}
+ {(22 - 0.25) * period} {vrefl_level + 12 * lsb} {(22 - 0.25) * period + 100p} {vrefl_level + 36 * lsb}
+ {(23 - 0.25) * period} {vrefl_level + 36 * lsb} {(23 - 0.25) * period + 100p} {vrefl_level + 45 * lsb}
+ {(24 - 0.25) * period} {vrefl_level + 45 * lsb} {(24 - 0.25) * period + 100p} {vrefl_level + 21 * lsb}
+ {(25 - 0.25) * period} {vrefl_level + 21 * lsb} {(25 - 0.25) * period + 100p} {vrefl_level + 13 * lsb}
+ {(26 - 0.25) * period} {vrefl_level + 13 * lsb} {(26 - 0.25) * period + 100p} {vrefl_level + 37 * lsb}
+ {(27 - 0.25) * period} {vrefl_level + 37 * lsb} {(27 - 0.25) * period + 100p} {vrefl_level + 46 * lsb}
+ {(28 - 0.25) * period} {vrefl_level + 46 * lsb} {(28 - 0.25) * period + 100p} {vrefl_level + 22 * lsb}
+ {(29 - 0.25) * period} {vrefl_level + 22 * lsb} {(29 - 0.25) * period + 100p} {vrefl_level + 14 * lsb}
+ {(30 - 0.25) * period} {vrefl_level + 14 * lsb} {(30 - 0.25) * period + 100p} {vrefl_level + 38 * lsb}
+ {(31 - 0.25) * period} {vrefl_level + 38 * lsb} {(31 - 0.25) * period + 100p} {vrefl_level + 47 * lsb}
+ {(32 - 0.25) * period} {vrefl_level + 47 * lsb} {(32 - 0.25) * period + 100p} {vrefl_level + 23 * lsb}
+ {(33 - 0.25) * period} {vrefl_level + 23 * lsb} {(33 - 0.25) * period + 100p} {vrefl_level + 15 * lsb}
+ {(34 - 0.25) * period} {vrefl_level + 15 * lsb} {(34 - 0.25) * period + 100p} {vrefl_level + 39 * lsb}
+ {(35 - 0.25) * period} {vrefl_level + 39 * lsb} {(35 - 0.25) * period + 100p} {vrefl_level + 48 * lsb}
+ {(36 - 0.25) * period} {vrefl_level + 48 * lsb} {(36 - 0.25) * period + 100p} {vrefl_level + 24 * lsb}
+ {(37 - 0.25) * period} {vrefl_level + 24 * lsb} {(37 - 0.25) * period + 100p} {vrefl_level + 16 * lsb}
+ {(38 - 0.25) * period} {vrefl_level + 16 * lsb} {(38 - 0.25) * period + 100p} {vrefl_level + 40 * lsb}
+ {(39 - 0.25) * period} {vrefl_level + 40 * lsb} {(39 - 0.25) * period + 100p} {vrefl_level + 49 * lsb}
+ {(40 - 0.25) * period} {vrefl_level + 49 * lsb} {(40 - 0.25) * period + 100p} {vrefl_level + 25 * lsb}
+ {(41 - 0.25) * period} {vrefl_level + 25 * lsb} {(41 - 0.25) * period + 100p} {vrefl_level + 17 * lsb}
+ {(42 - 0.25) * period} {vrefl_level + 17 * lsb} {(42 - 0.25) * period + 100p} {vrefl_level + 41 * lsb}
+ {(43 - 0.25) * period} {vrefl_level + 41 * lsb} {(43 - 0.25) * period + 100p} {vrefl_level + 50 * lsb}
+ {(44 - 0.25) * period} {vrefl_level + 50 * lsb} {(44 - 0.25) * period + 100p} {vrefl_level + 26 * lsb}
+ {(45 - 0.25) * period} {vrefl_level + 26 * lsb} {(45 - 0.25) * period + 100p} {vrefl_level + 18 * lsb}
+ {(46 - 0.25) * period} {vrefl_level + 18 * lsb} {(46 - 0.25) * period + 100p} {vrefl_level + 42 * lsb}
+ {(47 - 0.25) * period} {vrefl_level + 42 * lsb} {(47 - 0.25) * period + 100p} {vrefl_level + 51 * lsb}
+ {(48 - 0.25) * period} {vrefl_level + 51 * lsb} {(48 - 0.25) * period + 100p} {vrefl_level + 27 * lsb}
+ {(49 - 0.25) * period} {vrefl_level + 27 * lsb} {(49 - 0.25) * period + 100p} {vrefl_level + 19 * lsb}
+ {(50 - 0.25) * period} {vrefl_level + 19 * lsb} {(50 - 0.25) * period + 100p} {vrefl_level + 43 * lsb}
+ {(51 - 0.25) * period} {vrefl_level + 43 * lsb} {(51 - 0.25) * period + 100p} {vrefl_level + 52 * lsb}
+ {(52 - 0.25) * period} {vrefl_level + 52 * lsb} {(52 - 0.25) * period + 100p} {vrefl_level + 28 * lsb}
+ {(53 - 0.25) * period} {vrefl_level + 28 * lsb} {(53 - 0.25) * period + 100p} {vrefl_level + 20 * lsb}
+ {(54 - 0.25) * period} {vrefl_level + 20 * lsb} {(54 - 0.25) * period + 100p} {vrefl_level + 44 * lsb}
+ {(55 - 0.25) * period} {vrefl_level + 44 * lsb} {(55 - 0.25) * period + 100p} {vrefl_level + 53 * lsb}
+ {(56 - 0.25) * period} {vrefl_level + 53 * lsb} {(56 - 0.25) * period + 100p} {vrefl_level + 29 * lsb}
+ {(57 - 0.25) * period} {vrefl_level + 29 * lsb} {(57 - 0.25) * period + 100p} {vrefl_level + 21 * lsb}
+ {(58 - 0.25) * period} {vrefl_level + 21 * lsb} {(58 - 0.25) * period + 100p} {vrefl_level + 45 * lsb}
+ {(59 - 0.25) * period} {vrefl_level + 45 * lsb} {(59 - 0.25) * period + 100p} {vrefl_level + 54 * lsb}
+ {(60 - 0.25) * period} {vrefl_level + 54 * lsb} {(60 - 0.25) * period + 100p} {vrefl_level + 30 * lsb}
+ {(61 - 0.25) * period} {vrefl_level + 30 * lsb} {(61 - 0.25) * period + 100p} {vrefl_level + 22 * lsb}
+ {(62 - 0.25) * period} {vrefl_level + 22 * lsb} {(62 - 0.25) * period + 100p} {vrefl_level + 46 * lsb}
+ {(63 - 0.25) * period} {vrefl_level + 46 * lsb} {(63 - 0.25) * period + 100p} {vrefl_level + 55 * lsb}
+ {(64 - 0.25) * period} {vrefl_level + 55 * lsb} {(64 - 0.25) * period + 100p} {vrefl_level + 31 * lsb}
+ {(65 - 0.25) * period} {vrefl_level + 31 * lsb} {(65 - 0.25) * period + 100p} {vrefl_level + 23 * lsb}
+ {(66 - 0.25) * period} {vrefl_level + 23 * lsb} {(66 - 0.25) * period + 100p} {vrefl_level + 47 * lsb})

vramp   vin_s   vin_r   pwl(0 {static * (0.90 - first_level)} {ramp_time} {static * (1.64 - first_level)})

.control
set num_threads=1
save v(clk) v(vinp) v(xadc.vhold) v(xadc.clk_latch)
+ v(xadc.ph0p) v(xadc.ph0n) v(xadc.ph1p) v(xadc.ph1n) v(xadc.ph2p) v(xadc.ph2n) v(xadc.ph3p) v(xadc.ph3n)
+ v(xadc.ph4p) v(xadc.ph4n) v(xadc.ph5p) v(xadc.ph5n) v(xadc.ph6p) v(xadc.ph6n) v(xadc.ph7p) v(xadc.ph7n)
+ v(xadc.ph8p) v(xadc.ph8n) v(xadc.ph9p) v(xadc.ph9n) v(xadc.ph10p) v(xadc.ph10n) v(xadc.ph11p) v(xadc.ph11n)
+ v(xadc.ph12p) v(xadc.ph12n) v(xadc.ph13p) v(xadc.ph13n) v(xadc.ph14p) v(xadc.ph14n) v(xadc.ph15p) v(xadc.ph15n)
+ v(xadc.xfine0.outp) v(xadc.xfine0.outn) v(xadc.xfine1.outp) v(xadc.xfine1.outn)
+ v(xadc.xfine2.outp) v(xadc.xfine2.outn) v(xadc.xfine3.outp) v(xadc.xfine3.outn)
+ v(xadc.xfine4.outp) v(xadc.xfine4.outn) v(xadc.xfine5.outp) v(xadc.xfine5.outn)
+ v(xadc.xfine6.outp) v(xadc.xfine6.outn) v(xadc.xfine7.outp) v(xadc.xfine7.outn)
+ v(xadc.xfine8.outp) v(xadc.xfine8.outn) v(xadc.xfine9.outp) v(xadc.xfine9.outn)
+ v(xadc.xfine10.outp) v(xadc.xfine10.outn) v(xadc.xfine11.outp) v(xadc.xfine11.outn)
+ v(xadc.xfine12.outp) v(xadc.xfine12.outn) v(xadc.xfine13.outp) v(xadc.xfine13.outn)
+ v(xadc.xfine14.outp) v(xadc.xfine14.outn) v(xadc.xfine15.outp) v(xadc.xfine15.outn)

foreach mode 200 50

  * --------------------------------------------------------------------------
  * Settled transfer
  * --------------------------------------------------------------------------
  if $mode = 50
    alterparam cycle = 20n
    alterparam speed_level = 0
    set cycle = 20e-9
  else
    set cycle = 5e-9
  end
  alterparam static = 1
  reset
  tran 5n 7.4u 0 5n
  linearize v(xadc.vhold)
+ v(xadc.ph0p) v(xadc.ph0n) v(xadc.ph1p) v(xadc.ph1n) v(xadc.ph2p) v(xadc.ph2n) v(xadc.ph3p) v(xadc.ph3n)
+ v(xadc.ph4p) v(xadc.ph4n) v(xadc.ph5p) v(xadc.ph5n) v(xadc.ph6p) v(xadc.ph6n) v(xadc.ph7p) v(xadc.ph7n)
+ v(xadc.ph8p) v(xadc.ph8n) v(xadc.ph9p) v(xadc.ph9n) v(xadc.ph10p) v(xadc.ph10n) v(xadc.ph11p) v(xadc.ph11n)
+ v(xadc.ph12p) v(xadc.ph12n) v(xadc.ph13p) v(xadc.ph13n) v(xadc.ph14p) v(xadc.ph14n) v(xadc.ph15p) v(xadc.ph15n)
+ v(xadc.xfine0.outp) v(xadc.xfine0.outn) v(xadc.xfine1.outp) v(xadc.xfine1.outn)
+ v(xadc.xfine2.outp) v(xadc.xfine2.outn) v(xadc.xfine3.outp) v(xadc.xfine3.outn)
+ v(xadc.xfine4.outp) v(xadc.xfine4.outn) v(xadc.xfine5.outp) v(xadc.xfine5.outn)
+ v(xadc.xfine6.outp) v(xadc.xfine6.outn) v(xadc.xfine7.outp) v(xadc.xfine7.outn)
+ v(xadc.xfine8.outp) v(xadc.xfine8.outn) v(xadc.xfine9.outp) v(xadc.xfine9.outn)
+ v(xadc.xfine10.outp) v(xadc.xfine10.outn) v(xadc.xfine11.outp) v(xadc.xfine11.outn)
+ v(xadc.xfine12.outp) v(xadc.xfine12.outn) v(xadc.xfine13.outp) v(xadc.xfine13.outn)
+ v(xadc.xfine14.outp) v(xadc.xfine14.outn) v(xadc.xfine15.outp) v(xadc.xfine15.outn)
  set settled = $curplot
  * The first points are skipped, because the held node starts from the
  * operating point of a sampler that is still in hold.
  let points = length(v(xadc.vhold))
  let skip = 10
  let vlow = v(xadc.vhold)[skip]
  let vstep = (v(xadc.vhold)[points - 1] - vlow) / (points - 1 - skip)
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let ph$p = v(xadc.ph{$p}p) - v(xadc.ph{$p}n)
    let pre$p = v(xadc.xfine{$p}.outp) - v(xadc.xfine{$p}.outn)
  end

  * --------------------------------------------------------------------------
  * Clocked steps
  * --------------------------------------------------------------------------
  alterparam static = 0
  reset
  let stop = 68.3 * $cycle
  let limit = $cycle / 50
  tran $&limit $&stop 0 $&limit
  let half = vdd / 2

  * --------------------------------------------------------------------------
  * Residue of the target phase at each crossing strobe
  * --------------------------------------------------------------------------
  * Residue and step are departures from the settled transfer at the held
  * value, at the strobe and at the sampling instant. The fraction of a
  * position is the least-squares ratio of its eight residues to their steps,
  * which is what is left of a step after the hold.
  let found = 0
  foreach position 0 1 2 3
    let product_ph = 0
    let square_ph = 0
    let product_pre = 0
    let square_pre = 0
    foreach fold 0 1 2 3
      let phase = 4 * $fold + $position
      set p = "$&phase"
      let ph = v(xadc.ph{$p}p) - v(xadc.ph{$p}n)
      let pre = v(xadc.xfine{$p}.outp) - v(xadc.xfine{$p}.outn)
      foreach direction 0 1
        let sample = 4 + 4 * phase + 2 * $direction
        let before = (sample + 0.25) * $cycle
        let after = (sample + 0.75) * $cycle
        meas tran instant when v(clk)=$&half fall=1 td=$&before
        meas tran strobe when v(xadc.clk_latch)=$&half rise=1 td=$&after
        meas tran held find v(xadc.vhold) at=$&strobe
        meas tran ph_strobe find ph at=$&strobe
        meas tran pre_strobe find pre at=$&strobe
        meas tran ph_instant find ph at=$&instant
        meas tran pre_instant find pre at=$&instant
        if strobe > after
          let found = found + 1
        end

        let index = {$settled}.skip + (held - {$settled}.vlow) / {$settled}.vstep
        let below = floor(index)
        let part = index - below
        let flat_ph = {$settled}.ph{$p}[below] + part * ({$settled}.ph{$p}[below + 1] - {$settled}.ph{$p}[below])
        let flat_pre = {$settled}.pre{$p}[below] + part * ({$settled}.pre{$p}[below + 1] - {$settled}.pre{$p}[below])

        let product_ph = product_ph + (ph_strobe - flat_ph) * (ph_instant - flat_ph)
        let square_ph = square_ph + (ph_instant - flat_ph) ^ 2
        let product_pre = product_pre + (pre_strobe - flat_pre) * (pre_instant - flat_pre)
        let square_pre = square_pre + (pre_instant - flat_pre) ^ 2
      end
    end
    let fraction_ph = product_ph / square_ph
    let fraction_pre = product_pre / square_pre
    set phase_{$position} = "$&fraction_ph"
    set preamp_{$position} = "$&fraction_pre"
  end

  * A strobe that was not found leaves no figure, so the run fails
  if found = 32
    echo "settle_{$mode}_phase_a0 = $phase_0"
    echo "settle_{$mode}_phase_a1 = $phase_1"
    echo "settle_{$mode}_phase_a2 = $phase_2"
    echo "settle_{$mode}_phase_a3 = $phase_3"
    echo "settle_{$mode}_preamp_a0 = $preamp_0"
    echo "settle_{$mode}_preamp_a1 = $preamp_1"
    echo "settle_{$mode}_preamp_a2 = $preamp_2"
    echo "settle_{$mode}_preamp_a3 = $preamp_3"
  else
    echo "core_settle: only $&found of 32 strobes found at $mode MS/s"
  end
end
.endc
.end
