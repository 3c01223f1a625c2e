* bank_line: cas_bias and bias_bank over supply and output compliance

* CORE STAND-IN
vdd VDD 0 {vdd}
xcore ncore VG VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
xcorecas VG VCP ncore VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
icore VG 0 10u

* A driven VG never leaves the rails, but the ideal sink can pull it hundreds
* of volts low, where gate tunnelling carries the 10 uA and Newton may settle.
* The diode bars that false point and leaks a few fA at the real one.
dclamp 0 VG dclamp
.model dclamp d

* BLOCKS
xcas VDD 0 VG VCP VCN cas_bias
xbank VDD 0 VG VCP VCN SRC1 SRC2 SRC3 SRC4 SNK1 SNK2 bias_bank

* LOADS AT MID-COMPLIANCE
vsrc1 SRC1 0 {vdd/2}
vsrc2 SRC2 0 {vdd/2}
vsrc3 SRC3 0 {vdd/2}
vsrc4 SRC4 0 {vdd/2}
vsnk1 SNK1 0 {vdd/2}
vsnk2 SNK2 0 {vdd/2}

.control
set num_threads=1
set outputs = ( vsrc1 vsrc2 vsrc3 vsrc4 vsnk1 vsnk2 )
set names = ( isrc1_ua isrc2_ua isrc3_ua isrc4_ua isnk1_ua isnk2_ua )

* NOMINAL POINT
set bad = 0
op
let vg = v(VG)
if vg < 0.05 or vg > v(VDD) - 0.5
  set bad = 1
end
set refs = ( )
set k = 0
foreach out $outputs
  let k = $k + 1
  set k = "$&k"
  let cur = abs(i($out))
  let cur_ua = 1e6*cur
  set refs = ( $refs $&cur )
  echo "$names[$k] = $&cur_ua"
end

* SUPPLY AND COMPLIANCE SWEEP
* An operating point that lands outside a sane VG window marks the run as
* failed through the move figure instead of passing on a bad solution.
set worst = 0
set vsd_min = 10
set vds_min = 10
set vcp_low = 0
foreach supply 1.62 1.8 1.98
  let half = $supply/2
  let src_top = $supply - 0.5
  let snk_top = $supply - 0.3
  set half = "$&half"
  set src_top = "$&src_top"
  set snk_top = "$&snk_top"
  foreach vsrc 0.3 $half $src_top
    foreach vsnk 0.5 $half $snk_top
      alter vdd dc = $supply
      alter vsrc1 dc = $vsrc
      alter vsrc2 dc = $vsrc
      alter vsrc3 dc = $vsrc
      alter vsrc4 dc = $vsrc
      alter vsnk1 dc = $vsnk
      alter vsnk2 dc = $vsnk
      op

      let vg = v(VG)
      if vg < 0.05 or vg > $supply - 0.5
        set bad = 1
      end

      set k = 0
      foreach out $outputs
        let k = $k + 1
        set k = "$&k"
        let move = 100*abs(abs(i($out)) - $refs[$k])/$refs[$k]
        if move > $worst
          set worst = "$&move"
        end
      end

      let vsd = v(VDD) - v(ncore)
      foreach node a1 a2 a3 a4 aref
        let drop = v(VDD) - v(xbank.$node)
        if drop < vsd
          let vsd = drop
        end
      end
      if vsd < $vsd_min
        set vsd_min = "$&vsd"
      end

      let vds = v(xbank.kref)
      foreach node k1 k2
        let drop = v(xbank.$node)
        if drop < vds
          let vds = drop
        end
      end
      if vds < $vds_min
        set vds_min = "$&vds"
      end

      if $supply = 1.62 and $vsrc = $half and $vsnk = $half
        let vcp = v(VCP)
        set vcp_low = "$&vcp"
      end
    end
  end
end

if $bad = 1
  set worst = 1000
  echo "bank_line: VG left its window at some point of the sweep"
end
echo "iout_move_pct = $worst"
echo "vcp_v = $vcp_low"
echo "vsd_min_v = $vsd_min"
echo "vds_min_v = $vds_min"
.endc

.end
