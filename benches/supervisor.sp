gralux supervisor: release and falling threshold of the supply supervisor over slow supply ramps, and a short dip
.include $ROOT/spice/gralux_bias.spice
.include $ROOT/spice/gralux_supervisor.spice

* up to the lowest supply in 20 us, a 5 ns dip of 50 mV, up to the corner's supply, then down to 1.2 V in 10 us
vdd vdd 0 pwl(0 0 20u 1.62 24u 1.62 24.001u 1.57 24.006u 1.57 24.007u 1.62 26u 1.62 27u {vdd} 28u {vdd} 38u 1.2)

* en follows the supply through 50 ohm
ren vdd en 50

xbias vdd 0 en enb vbn vrep kick gralux_bias
xsupervisor vdd 0 enb vbn kick bias_on gralux_supervisor

* the sequencer's input, one kit gate
xload bias_on 0 0 vdd vdd bias_on_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(bias_on)
tran 2n 38u 0 20n
let above = v(bias_on) - v(vdd) / 2
* the release is the last rise, so that an early one at low supply cannot pass for it
meas tran t_release when above=0 rise=last
meas tran supply_at_release find v(vdd) at=t_release
meas tran bias_on_in_dip min v(bias_on) from=23.9u to=24.5u
meas tran t_fall when above=0 fall=last
meas tran supply_at_fall find v(vdd) at=t_fall
let hysteresis_mv = (supply_at_release - supply_at_fall) * 1000
echo "release_v = $&supply_at_release"
echo "dip_bias_on_v = $&bias_on_in_dip"
echo "fall_v = $&supply_at_fall"
echo "hysteresis_mv = $&hysteresis_mv"

* rises above 0.2 V of supply
* bias_on already high where the supply passes 0.2 V counts as a rise there
let supply = v(vdd)
let rises = 0
let index = 1
let points = length(above)
while index < points
  if supply[index] > 0.2
    if supply[index - 1] <= 0.2
      if above[index] >= 0
        let rises = rises + 1
      end
    else
      if above[index - 1] < 0
        if above[index] >= 0
          let rises = rises + 1
        end
      end
    end
  end
  let index = index + 1
end
echo "release_rises = $&rises"
.endc
.end
