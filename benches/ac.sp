VGA: 10 MHz gain and bandwidth of the extracted block against VCTRL
* ============================================================================
* ac.sp  Gain of the whole VGA against VCTRL, 10 MHz pass and sweeps
* ============================================================================
* Run by kabcellkit.measure.ac, which adds the corner's header, the extracted
* netlist, a nodeset of every net from one checked operating point at the
* VCTRL below, and the constants first, last and sweep. Each step prints its
* marker before its analysis, so a stepping note in the log names the step.

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* control at the seed's VCTRL, inside the window, and input, 1 V
* differential about 0.9 V
vc vctrl 0 1.4
vip inp 0 dc 0.9 ac 0.5
vin inn 0 dc 0.9 ac -0.5

* block and loads
xvga vdd 0 inp inn outp outn vctrl en vga
clp outp 0 200f
cln outn 0 200f

.control
set wr_singlescale
let step = first

* 10 MHz alone, or 1 MHz to 5 GHz, at each 10 mV step from first to last
while step <= last
  let value = step * 0.01
  echo step $&step
  alter vc dc = $&value
  if sweep = 1
    ac dec 20 1e6 5e9
  else
    ac lin 1 10e6 10e6
  end
  let gain = db(v(outp) - v(outn))
  let vctrl = gain * 0 + value
  wrdata ac.txt gain vctrl
  set appendwrite
  destroy all
  let step = step + 1
end
echo pass done
.endc
.end
