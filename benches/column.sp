* Moiret drawn column: write, precharge and read one cell

* ------------------------------------------------------------------
* column.sp : write and read one cell of the drawn column
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
XDUT WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_B WEN D SAE ISO SRB Q VDD VSS moiret_column

* 10 fF of wire and one dfxtp_1 D pin, rounded up
CQ Q 0 12f

* ------------------------------------------------------------------
* Word lines
* ------------------------------------------------------------------
* Word line 5 is pulsed in every cycle, for a fixed 0.8 ns on a read,
* and the others are held low.
VWL5 WL5_S 0 PWL(0 0 1.5n 0 1.6n {vdd} 3.4n {vdd} 3.5n 0
+ 8.5n 0 8.6n {vdd} 9.3n {vdd} 9.4n 0
+ 17.5n 0 17.6n {vdd} 19.4n {vdd} 19.5n 0
+ 24.5n 0 24.6n {vdd} 25.3n {vdd} 25.4n 0)
RWL5 WL5_S WL5 1k

VWLOFF WLOFF 0 0
RWL0  WLOFF WL0  1k
RWL1  WLOFF WL1  1k
RWL2  WLOFF WL2  1k
RWL3  WLOFF WL3  1k
RWL4  WLOFF WL4  1k
RWL6  WLOFF WL6  1k
RWL7  WLOFF WL7  1k
RWL8  WLOFF WL8  1k
RWL9  WLOFF WL9  1k
RWL10 WLOFF WL10 1k
RWL11 WLOFF WL11 1k
RWL12 WLOFF WL12 1k
RWL13 WLOFF WL13 1k
RWL14 WLOFF WL14 1k
RWL15 WLOFF WL15 1k

* ------------------------------------------------------------------
* Column controls
* ------------------------------------------------------------------
* Cycles of 8 ns: write 1, read, write 0, read. Precharge runs for
* 3.5 ns of each low phase and ends 1 ns before the word line rises.
VPRE PRE_S 0 PWL(0 0 0.5n 0 0.6n {vdd}
+ 4.0n {vdd} 4.1n 0 7.5n 0 7.6n {vdd}
+ 12.5n {vdd} 12.6n 0 16.0n 0 16.1n {vdd}
+ 20.0n {vdd} 20.1n 0 23.5n 0 23.6n {vdd}
+ 28.5n {vdd} 28.6n 0)
RPRE PRE_S PRE_B 1k

VWEN WEN_S 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.6n {vdd} 3.7n 0
+ 17.0n 0 17.1n {vdd} 19.6n {vdd} 19.7n 0)
RWEN WEN_S WEN 1k

VD D_S 0 PWL(0 {vdd} 12.0n {vdd} 12.1n 0)
RD D_S D 1k

* SAE follows the falling word line and falls with the clock. Isolation
* is closed outside read cycles. In a read it opens after the clock edge,
* closes with SAE and opens again after SAE falls. The sense reset is
* held on outside read cycles.
VSAE SAE_S 0 PWL(0 0 9.3n 0 9.4n {vdd} 12.2n {vdd} 12.3n 0
+ 25.3n 0 25.4n {vdd} 28.2n {vdd} 28.3n 0)
RSAE SAE_S SAE 1k
VISO ISO_S 0 PWL(0 {vdd} 8.2n {vdd} 8.3n 0 9.3n 0 9.4n {vdd} 12.4n {vdd} 12.5n 0
+ 16.2n 0 16.3n {vdd} 24.2n {vdd} 24.3n 0 25.3n 0 25.4n {vdd} 28.4n {vdd} 28.5n 0)
RISO ISO_S ISO 1k
VSRB SRB_S 0 PWL(0 0 8.2n 0 8.3n {vdd} 16.2n {vdd} 16.3n 0
+ 24.2n 0 24.3n {vdd})
RSRB SRB_S SRB 1k

.control
set num_threads=1
save v(VDD) v(Q) v(xdut.bl) v(xdut.blb)
tran 5p 29n

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* bitline pair as the read word line starts to rise
meas tran bl_first  find v(xdut.bl)  at=8.5n
meas tran blb_first find v(xdut.blb) at=8.5n
meas tran bl_second  find v(xdut.bl)  at=24.5n
meas tran blb_second find v(xdut.blb) at=24.5n
meas tran supply find v(VDD) at=1n
meas tran q_one  find v(Q) at=12.0n
meas tran q_zero find v(Q) at=28.0n

let diff_first  = abs(bl_first - blb_first) * 1000
let diff_second = abs(bl_second - blb_second) * 1000
let bl_equal_mv = max(diff_first, diff_second)
let read_one  = q_one gt 0.9 * supply
let read_zero = q_zero lt 0.1 * supply

echo "column: Q after reading 1 = $&q_one V, after reading 0 = $&q_zero V"
echo "column: bitline pair apart $&diff_first mV and $&diff_second mV before the reads"
* A wrong read leaves the row without its figure, so the row fails.
if read_one
  if read_zero
    echo "bl_equal_mv = $&bl_equal_mv"
  else
    echo "column: Q did not fall after reading 0, no figure"
  end
else
  echo "column: Q did not rise after reading 1, no figure"
end
.endc

.end
