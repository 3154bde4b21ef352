.subckt gralux_afe vdd vss pd en wide pull diode bias_on outp outn tia fb ref fb_ref vc vci
xbias vdd vss en enb vbn vrep kick gralux_bias
xsupervisor vdd vss enb vbn kick bias_on gralux_supervisor
xcore vdd vss pd tia fb ref fb_ref enb vsink vrep gralux_core

* equaliser inputs crossed so that light drives outp up
xctle vdd vss tia ref ctle_n ctle_p vbn gralux_ctle
xpa1 vdd vss ctle_p ctle_n pa_p pa_n vbn gralux_pa
xpa2 vdd vss pa_p pa_n outp outn vbn gralux_pa

xoffset vdd vss en enb wide pull diode outp outn vc vci vsink vbn gralux_offset
.ends gralux_afe
