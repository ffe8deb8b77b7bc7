headroom: drain-source margins of the core and preamps at the range ends
* ============================================================================
* headroom.sp: drain-source margins at the range ends
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd  = 1.71
.param vddd = 1.71
.option temp = -20
.csparam vdd = {vdd}

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Run with --schematic: the margins are read from the devices by name, which
* the extracted netlists renumber. Extraction adds capacitance only, so the
* operating point is the same.
.param period      = 5n
.param speed_level = {vdd}

.include converter.inc

.csparam above = {vrefh_level + 5 * lsb}
.csparam below = {vrefl_level - 5 * lsb}
vin     vin_s   0       {vrefh_level + 5 * lsb}

.control
set num_threads=1

* clk held high, so the sampler tracks
alter vclk dc = $&vdd

* ----------------------------------------------------------------------------
* Input 5 LSB above VREFH: folder pairs and preamp cascodes
* ----------------------------------------------------------------------------
alter vin dc = $&above
op
let pair_margin = 10
* Folder 0 with its full-scale pair; folders 1 to 3 with the devices of
* the upper-end replica and the lower half's vin side, which conduct here
foreach folder 0 1 2 3
  if $folder = 0
    set devices = ( xm0r xm0v xm1r xm1v xm2r xm2v xm3r xm3v xmcr xmcv )
  else
    set devices = ( xm0r xm0v xm1r xm1v xm2r xm2v xm3r xm3v xalv xbhm xbhn xahv xahr )
  end
  foreach device $devices
    let margin = @m.xadc.xcore.xf{$folder}.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xadc.xcore.xf{$folder}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < pair_margin
      let pair_margin = margin
    end
  end
end

* Fine preamps first, then coarse
foreach group 0 1
  if $group = 0
    set comparators = ( xfine0 xfine1 xfine2 xfine3 xfine4 xfine5 xfine6 xfine7 xfine8 xfine9 xfine10 xfine11 xfine12 xfine13 xfine14 xfine15 )
  else
    set comparators = ( xcoarse0 xcoarse1 xcoarse2 )
  end
  let cascode_margin = 10
  let input_margin = 10
  foreach comparator $comparators
    foreach device xc1 xc2
      let margin = @m.xadc.{$comparator}.xpre.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xadc.{$comparator}.xpre.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
      if margin < cascode_margin
        let cascode_margin = margin
      end
    end
    foreach device xm1 xm2
      let margin = @m.xadc.{$comparator}.xpre.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xadc.{$comparator}.xpre.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
      if margin < input_margin
        let input_margin = margin
      end
    end
  end
  set cascode_$group = "$&cascode_margin"
  set input_$group = "$&input_margin"
end

set pair_margin = "$&pair_margin"

* ----------------------------------------------------------------------------
* Input 5 LSB below VREFL: folder tails
* ----------------------------------------------------------------------------
alter vin dc = $&below
op
let tail_margin = 10
* Tails, and in folders 1 to 3 the over-range half pair, which conducts here
foreach folder 0 1 2 3
  if $folder = 0
    set devices = ( xts0a xts0b xts0c xts0d xts1a xts1b xts1c xts1d xts2a xts2b xts2c xts2d xts3a xts3b xts3c xts3d xtsca xtscb xtscc xtscd )
  else
    set devices = ( xts0a xts0b xts0c xts0d xts1a xts1b xts1c xts1d xts2a xts2b xts2c xts2d xts3a xts3b xts3c xts3d xtla xtlb xtlc xtld xtha xthb xthc xthd xalr )
  end
  foreach device $devices
    let margin = @m.xadc.xcore.xf{$folder}.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xadc.xcore.xf{$folder}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < tail_margin
      let tail_margin = margin
    end
  end
end

echo "folder_pair_margin_v = $pair_margin"
echo "fine_cascode_margin_v = $cascode_0"
echo "fine_pair_margin_v = $input_0"
echo "coarse_cascode_margin_v = $cascode_1"
echo "coarse_pair_margin_v = $input_1"
echo "folder_tail_margin_v = $&tail_margin"
.endc
.end
