MEKAR backend testbench: dfe_select and demux

.include spice/dfe_select.sp
.include spice/demux.sp

* rst falls half a clk period before the clk edge that first samples it low
.param release=3.5n

* supplies, the cells on their own source
vcells vdd_cells 0 {vdd}
vbench vdd 0 {vdd}

* clocks, 1 GHz with 40 ps edges through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 980p 40p 40p 460p 1n)
vclkb clkb_src 0 pulse({vdd} 0 980p 40p 40p 460p 1n)
rclk clk_src clk 100
rclkb clkb_src clkb 100

* divider reset
vrst rst_src 0 pwl(0 {vdd} {release-20p} {vdd} {release+20p} 0)
rrst rst_src rst 500

* Slicer q outputs. Bit n is sampled at 2 ns + n x 500 ps, even bits on clk and
* odd bits on clkb, and each q moves 200 ps later. The 64 bits are PRBS7
* (x^7 + x^6 + 1 from all ones) from its bit 20, the error samples the same
* sequence from its bit 80. From bit 4 on, the slicer on the wrong side of h1
* is wrong wherever it can be (the eye is closed without the DFE), so every
* wrong selection is an error.
vehp ehp_src 0 pwl(
+ 0n 0 2.18n 0 2.22n {vdd} 3.18n {vdd} 3.22n 0 5.18n 0
+ 5.22n {vdd} 6.18n {vdd} 6.22n 0 13.18n 0 13.22n {vdd} 14.18n {vdd}
+ 14.22n 0 17.18n 0 17.22n {vdd} 19.18n {vdd} 19.22n 0 23.18n 0
+ 23.22n {vdd} 24.18n {vdd} 24.22n 0 30.18n 0 30.22n {vdd} 31.18n {vdd}
+ 31.22n 0
+ )
vehn ehn_src 0 pwl(
+ 0n 0 2.18n 0 2.22n {vdd} 3.18n {vdd} 3.22n 0 4.18n 0
+ 4.22n {vdd} 8.18n {vdd} 8.22n 0 9.18n 0 9.22n {vdd} 16.18n {vdd}
+ 16.22n 0 17.18n 0 17.22n {vdd} 21.18n {vdd} 21.22n 0 22.18n 0
+ 22.22n {vdd} 24.18n {vdd} 24.22n 0 25.18n 0 25.22n {vdd} 26.18n {vdd}
+ 26.22n 0 27.18n 0 27.22n {vdd}
+ )
vohp ohp_src 0 pwl(
+ 0n 0 4.68n 0 4.72n {vdd} 6.68n {vdd} 6.72n 0 10.68n 0
+ 10.72n {vdd} 11.68n {vdd} 11.72n 0 12.68n 0 12.72n {vdd} 13.68n {vdd}
+ 13.72n 0 17.68n 0 17.72n {vdd} 19.68n {vdd} 19.72n 0 22.68n 0
+ 22.72n {vdd} 23.68n {vdd} 23.72n 0 28.68n 0 28.72n {vdd} 29.68n {vdd}
+ 29.72n 0 32.68n 0 32.72n {vdd} 33.68n {vdd} 33.72n 0
+ )
vohn ohn_src 0 pwl(
+ 0n 0 4.68n 0 4.72n {vdd} 6.68n {vdd} 6.72n 0 7.68n 0
+ 7.72n {vdd} 8.68n {vdd} 8.72n 0 9.68n 0 9.72n {vdd} 11.68n {vdd}
+ 11.72n 0 12.68n 0 12.72n {vdd} 20.68n {vdd} 20.72n 0 22.68n 0
+ 22.72n {vdd} 24.68n {vdd} 24.72n 0 25.68n 0 25.72n {vdd} 27.68n {vdd}
+ 27.72n 0 28.68n 0 28.72n {vdd}
+ )
ve_even e_even_src 0 pwl(
+ 0n 0 2.18n 0 2.22n {vdd} 3.18n {vdd} 3.22n 0 4.18n 0
+ 4.22n {vdd} 7.18n {vdd} 7.22n 0 9.18n 0 9.22n {vdd} 11.18n {vdd}
+ 11.22n 0 13.18n 0 13.22n {vdd} 14.18n {vdd} 14.22n 0 15.18n 0
+ 15.22n {vdd} 16.18n {vdd} 16.22n 0 17.18n 0 17.22n {vdd} 18.18n {vdd}
+ 18.22n 0 19.18n 0 19.22n {vdd} 26.18n {vdd} 26.22n 0 32.18n 0
+ 32.22n {vdd} 33.18n {vdd} 33.22n 0
+ )
ve_odd e_odd_src 0 pwl(
+ 0n 0 2.68n 0 2.72n {vdd} 5.68n {vdd} 5.72n 0 6.68n 0
+ 6.72n {vdd} 7.68n {vdd} 7.72n 0 8.68n 0 8.72n {vdd} 9.68n {vdd}
+ 9.72n 0 11.68n 0 11.72n {vdd} 16.68n {vdd} 16.72n 0 17.68n 0
+ 17.72n {vdd} 18.68n {vdd} 18.72n 0 22.68n 0 22.72n {vdd} 25.68n {vdd}
+ 25.72n 0 28.68n 0 28.72n {vdd} 29.68n {vdd} 29.72n 0 31.68n 0
+ 31.72n {vdd} 32.68n {vdd} 32.72n 0
+ )

rehp ehp_src ehp 500
rehn ehn_src ehn 500
rohp ohp_src ohp 500
rohn ohn_src ohn 500
re_even e_even_src e_even 500
re_odd e_odd_src e_odd 500

* cells under test
xsel ehp ehn ohp ohn clk clkb d_even d_odd vdd_cells 0 dfe_select
xdmx d_even d_odd e_even e_odd clk clkb rst
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 clk_word vdd_cells 0 demux

* logic inputs
cl0 dout0 0 5f
cl1 dout1 0 5f
cl2 dout2 0 5f
cl3 dout3 0 5f
cl4 dout4 0 5f
cl5 dout5 0 5f
cl6 dout6 0 5f
cl7 dout7 0 5f
cle0 eout0 0 5f
cle1 eout1 0 5f
clw clk_word 0 20f

.control
set noaskquit

* sent bits and error slicer samples, as in the sources above
compose data values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1
compose errs values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
let first_sample = 2n
let bit_count = 64
let first_checked = 4
let slicer_delay = 200p

* A second run with rst released one clk period later goes first. Its words
* must hold the same bits in the same positions relative to the release.
foreach release 4.5n 3.5n
  alterparam release=$release
  reset
  let late = $release gt 4n
  if late
    let word_count = 5
    tran 20p 27n
  else
    let word_count = 7
    tran 20p 34.5n
  end

  let half = v(vdd)[0]/2
  let word_edge = $release + 500p

  * words, read on the rising edge of clk_word
  * Measures go to /dev/null so that the log holds only the figures.
  * The first clk edge with rst low loads a word whose dout0 was sampled 4 ns
  * before it, so word k starts at bit 2 (word_edge - 2 ns)/1 ns - 8 + 8 (k - 1).
  let errors = 0
  let checked = 0
  let delay_min = 1
  let delay_max = -1
  let word = 1
  while word le word_count
    let word_rise = -1
    let word_fall = -1
    meas tran word_rise when v(clk_word)=$&half rise=$&word td=$&word_edge > /dev/null
    meas tran word_fall when v(clk_word)=$&half fall=$&word td=$&word_edge > /dev/null
    if (word_rise lt 0) | (word_fall lt 0)
      echo "backend: error: clk_word rises fewer than $&word_count times between the reset release and the end of the run"
      quit 1
    end
    if word eq 2
      let rise_second = word_rise
    end
    let first = floor(2*(word_edge - first_sample)/1n + 0.5) - 8 + 8*(word - 1)
    let position = 0
    foreach out dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1
      if (first ge first_checked) & (first + 7 le bit_count - 1)
        meas tran level find v($out) at=$&word_rise > /dev/null
        if position lt 8
          let index = first + position
          let expected = data[index]
        else
          let index = first + position - 2
          let expected = errs[index]
        end
        let errors = errors + ((level gt half) ne expected)
        let checked = checked + 1
      end

      * output timing against the falling edge of clk_word
      let before = word_fall - 1n
      let after = word_fall + 1500p
      meas tran level_before find v($out) at=$&before > /dev/null
      meas tran level_after find v($out) at=$&after > /dev/null
      if (level_before gt half) ne (level_after gt half)
        meas tran moved when v($out)=$&half cross=1 from=$&before to=$&after > /dev/null
        let delay_min = min(delay_min, moved - word_fall)
        let delay_max = max(delay_max, moved - word_fall)
      end
      let position = position + 1
    end
    let word = word + 1
  end
  if checked lt 30
    echo "backend: error: only $&checked output bits were compared"
    quit 1
  end

  if late
    set late_errors = "$&errors"
  else

    * selection, clock edge to the last crossing of d_even or d_odd
    * The earliest change after the opening edge is how long the other phase,
    * whose gated clock is already low, may overlap this one (race margin).
    let select_delay = 0
    let latch_delay = 0
    let race_margin = 1
    let bit = first_checked
    while bit lt bit_count
      let start = first_sample + bit*500p - 250p
      let edge = -1
      if floor(bit/2)*2 eq bit
        meas tran edge when v(clk)=$&half rise=1 td=$&start > /dev/null
        let stop = edge + 500p
        meas tran low min v(d_even) from=$&edge to=$&stop > /dev/null
        meas tran high max v(d_even) from=$&edge to=$&stop > /dev/null
        if (low lt half) & (high gt half)
          meas tran moved when v(d_even)=$&half cross=1 from=$&edge to=$&stop > /dev/null
          meas tran settled when v(d_even)=$&half cross=last from=$&edge to=$&stop > /dev/null
        end
      else
        meas tran edge when v(clkb)=$&half rise=1 td=$&start > /dev/null
        let stop = edge + 500p
        meas tran low min v(d_odd) from=$&edge to=$&stop > /dev/null
        meas tran high max v(d_odd) from=$&edge to=$&stop > /dev/null
        if (low lt half) & (high gt half)
          meas tran moved when v(d_odd)=$&half cross=1 from=$&edge to=$&stop > /dev/null
          meas tran settled when v(d_odd)=$&half cross=last from=$&edge to=$&stop > /dev/null
        end
      end
      if edge lt 0
        echo "backend: error: no clock edge before bit $&bit"
        quit 1
      end
      if (low lt half) & (high gt half)
        let race_margin = min(race_margin, moved - edge)
        if data[bit] ne data[bit - 2]
          let select_delay = max(select_delay, settled - edge)
          let latch_delay = max(latch_delay, settled - (first_sample + bit*500p + slicer_delay))
        end
      else
        if data[bit] ne data[bit - 2]
          echo "backend: error: the selection latch output of bit $&bit does not move while open"
          quit 1
        end
      end
      let bit = bit + 1
    end

    * word clock and supply
    let clk_word_mhz = (word_count - 2)/(word_rise - rise_second)/1e6
    meas tran supply avg i(vcells) from=8n to=32n > /dev/null

    let bit_errors = errors
    let bits_checked = checked
    let select_delay_ps = select_delay*1e12
    let latch_delay_ps = latch_delay*1e12
    let dout_delay_min_ps = delay_min*1e12
    let dout_delay_max_ps = delay_max*1e12
    let current_ua = -supply*1e6
    let race_margin_ps = race_margin*1e12
    echo "bit_errors = $&bit_errors"
    echo "bits_checked = $&bits_checked"
    echo "bit_errors_late_reset = $late_errors"
    echo "select_delay_ps = $&select_delay_ps"
    echo "latch_delay_ps = $&latch_delay_ps"
    echo "race_margin_ps = $&race_margin_ps"
    echo "dout_delay_min_ps = $&dout_delay_min_ps"
    echo "dout_delay_max_ps = $&dout_delay_max_ps"
    echo "clk_word_mhz = $&clk_word_mhz"
    echo "current_ua = $&current_ua"
  end
end
.endc

.end
