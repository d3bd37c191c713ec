* Loop stability of the bandgap and of both output buffers
.include ../spice/bandgap.sp
.include ../spice/tap_filter.sp
.include ../spice/buffer.sp
.include ../spice/output_mux.sp
.include ../spice/preamp.sp
.param vdd=1.8
.param loop=0 inject_v=0 inject_i=0 mux_vi=0 mux_vim=1
vsupply vdd 0 {vdd}

* trim code 16 through the tester's pin impedance
vtrim4 trim4_drive 0 {vdd}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* bandgap, probe between the op-amp output and the gate line
xbg vdd 0 trim0 trim1 trim2 trim3 trim4 vtap vbp amp ready bandgap_loop
vprobe_bg vbp amp dc 0 ac {inject_v*(loop==0)}
iprobe_bg 0 vbp dc 0 ac {inject_i*(loop==0)}

* tap filter, released, as the buffers see it in use
xfilter vtap filtered ready vbp vdd 0 tap_filter

* buffers, probe between each output and its inverting input
xbuf_vi filtered inn_vi vi vbp vdd 0 buffer_opamp
vprobe_vi inn_vi vi dc 0 ac {inject_v*(loop==1)}
iprobe_vi 0 inn_vi dc 0 ac {inject_i*(loop==1)}
xbuf_vim filtered inn_vim vim vbp vdd 0 buffer_opamp
vprobe_vim inn_vim vim dc 0 ac {inject_v*(loop==2)}
iprobe_vim 0 inn_vim dc 0 ac {inject_i*(loop==2)}

* pixel array on each output, test mux onto a 10 pF pad
cvi vi 0 20p
cvim vim 0 20p
vsel_vi sel_vi 0 {vdd*mux_vi}
vsel_vi_b sel_vi_b 0 {vdd*(1-mux_vi)}
vsel_vim sel_vim 0 {vdd*mux_vim}
vsel_vim_b sel_vim_b 0 {vdd*(1-mux_vim)}
xmux vi vim sel_vi sel_vi_b sel_vim sel_vim_b pad vdd 0 output_mux
cpad pad 0 10p

* comparator preamps, enabled, on the pad and on the gate line
vth_hi vth_hi 0 0.5075
vth_lo vth_lo 0 0.4925
xpre_hi pad vth_hi pre_hi_p pre_hi_n vdd 0 vbp vdd 0 preamp
xpre_lo vth_lo pad pre_lo_p pre_lo_n vdd 0 vbp vdd 0 preamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bandgap loop, then each buffer with 20 pF alone and with the pad, mux on V_im then on V_i
let run = 0
while run lt 5
  let loop_now = 0
  let mux_now = 1
  if run gt 0
    let loop_now = 1 + (run - 1) - 2 * floor((run - 1) / 2)
  end
  if run gt 2
    let mux_now = 0
  end
  let mux_vi_now = 1 - mux_now
  alterparam loop = $&loop_now
  alterparam mux_vim = $&mux_now
  alterparam mux_vi = $&mux_vi_now
  if run = 0
    set voltage_file = loop0_voltage.txt
    set current_file = loop0_current.txt
  end
  if run = 1
    set voltage_file = loop1_voltage.txt
    set current_file = loop1_current.txt
  end
  if run = 2
    set voltage_file = loop2_voltage.txt
    set current_file = loop2_current.txt
  end
  if run = 3
    set voltage_file = loop3_voltage.txt
    set current_file = loop3_current.txt
  end
  if run = 4
    set voltage_file = loop4_voltage.txt
    set current_file = loop4_current.txt
  end
  if loop_now = 0
    set node = vbp
    set probe = vprobe_bg
  end
  if loop_now = 1
    set node = inn_vi
    set probe = vprobe_vi
  end
  if loop_now = 2
    set node = inn_vim
    set probe = vprobe_vim
  end
  alterparam inject_v = 1
  alterparam inject_i = 0
  reset
  ac dec 20 1 100meg
  wrdata $voltage_file real(v($node)) imag(v($node)) real(i($probe)) imag(i($probe))
  alterparam inject_v = 0
  alterparam inject_i = 1
  reset
  ac dec 20 1 100meg
  wrdata $current_file real(v($node)) imag(v($node)) real(i($probe)) imag(i($probe))
  let run = run + 1
end
.endc
.end
