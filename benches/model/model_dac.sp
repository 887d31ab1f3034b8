model_dac: each group's capacitance and the top plate's parasitic, in the converter's own netlist
* sar_core's body, with every array group behind its own ammeter and each top plate on a source
* (core.spice, written from spice/sar_adc.spice by benches/model_params.py). The converter holds:
* SAMPLE low, the bias and preamp on, the latch in reset, every group at VREF, and the preamp's
* outputs equalised, as they are while a group steps (the EQ pulse generator is left out and EQ
* held high). With the outputs free, the pair's gate-drain capacitance would count with the
* preamp's gain, which the plates never see at a step. One top plate carries 1 V of AC at a
* time; its source's current is the whole plate's capacitance, the ammeters give each group's,
* the rest is the parasitic, and the other plate's source carries the mutual part. The pair's
* gate capacitance depends on both plates (a device that is off has no channel), so the
* parasitic is read on a grid of the plates' common mode and difference; points with a plate
* outside 0-1.2 V are left out.
vdda vdda 0 {vdd}
vref vref_s 0 1.2
rref vref_s vref 50
vinp vinp 0 0.6
vinn vinn 0 0.6
ven en 0 {vdd}
vsample sample 0 0
vlclk lclk 0 0
veqr eqr 0 0
veq eq 0 {vdd}
vpd pd 0 0
vdlow dlow 0 0
vtopp topp 0 dc 0.6 ac 1
vtopn topn 0 dc 0.6 ac 0
.include $ROOT/spice/comparator.spice
.include $DIR/core.spice

.control
set num_threads=1
let w = 2 * pi * 1e6
foreach cm 0.05 0.2 0.4 0.6 0.8
  foreach d -1.2 -0.6 -0.3 -0.15 -0.07 -0.03 0 0.03 0.07 0.15 0.3 0.6 1.2
    let vpv = $cm + $d / 2
    let vnv = $cm - $d / 2
    let inside = (vpv gt -0.001) and (vnv gt -0.001) and (vpv lt 1.201) and (vnv lt 1.201)
    if inside
      alter vtopp dc = vpv
      alter vtopn dc = vnv

      * P PLATE
      alter @vtopp[acmag] = 1
      alter @vtopn[acmag] = 0
      ac lin 1 1meg 1meg
      let cgroups = 0
      foreach g 8 7 6 5 4 3 2 1 0 d
        let cg = abs(imag(i(vm_bp$g))) / w
        let cgroups = cgroups + cg
        echo "cap p $g $cm $d $&cg"
      end
      let cself = abs(imag(i(vtopp))) / w - cgroups
      let cmutual = imag(i(vtopn)) / w
      echo "cin p $cm $d $&cself $&cmutual"

      * N PLATE
      alter @vtopp[acmag] = 0
      alter @vtopn[acmag] = 1
      ac lin 1 1meg 1meg
      let cgroups = 0
      foreach g 8 7 6 5 4 3 2 1 0 d
        let cg = abs(imag(i(vm_bn$g))) / w
        let cgroups = cgroups + cg
        echo "cap n $g $cm $d $&cg"
      end
      let cself = abs(imag(i(vtopn))) / w - cgroups
      let cmutual = imag(i(vtopp)) / w
      echo "cin n $cm $d $&cself $&cmutual"
    end
  end
end
.endc
.end
