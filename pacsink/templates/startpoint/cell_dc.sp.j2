* one cell, switch on, DC, cancelling device left out: {{ title }}
{%- macro dev(name, d, g, s, b, group) %}
{%- set p = cell[group] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ models[group] }} w={{ "%.4g" % p.w_um }}u l={{ "%.4g" % p.l_um }}u ng={{ p.ng }}
{%- endmacro %}
{% for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}
.option klu

* CELL
{{- dev("Msink", "nsink", "gsink", "vss", "vss", "sink") }}
{{- dev("Mswitch", "ncas", "gswitch", "nsink", "vss", "switch") }}
{{- dev("Mcascode", "iout_i", "gcascode", "ncas", "vss", "cascode") }}
{{- dev("Mpullup", "ncas", "dvdd", "dvdd", "dvdd", "pullup") }}
Vss vss 0 0
Vdvdd dvdd 0 {{ dvdd }}

* GATE PERTURBATIONS
Vpsink gsink vbias 0
Vpswitch gswitch dvdd 0
Vpcascode gcascode vcasc 0

* OUTPUT
Vout iout 0 {{ vout }}
Vsense iout iout_i 0

* CURRENT SERVO
* vbias = vhold + v(x), where x integrates the current error through a 1e12 Ohm load while
* vhold is 0, then is shorted so that vhold alone holds vbias for the sweeps.
Iref 0 x {{ current }}
Fsense x 0 Vsense 1
Rx x 0 1e12
Bbias vbias hold V = min(max(v(x), 0), 3.3)
Vhold hold 0 0
Ecasc vcasc vbias offset 0 1
Voffset offset 0 {{ vcasc_offset }}
.nodeset v(x)={{ vbias_guess }}

.control
op
let vbias_v = v(vbias)
let vcasc_v = v(vcasc)
let vsink_v = v(nsink)
let vncas_v = v(ncas)
let ids_sink = @n.xmsink.nsg13_hv_nmos[ids]
let gm_sink = @n.xmsink.nsg13_hv_nmos[gm]
let gds_sink = @n.xmsink.nsg13_hv_nmos[gds]
let vdss_sink = @n.xmsink.nsg13_hv_nmos[vdss]
let vth_sink = @n.xmsink.nsg13_hv_nmos[vth]
let cgg_sink = @n.xmsink.nsg13_hv_nmos[cgg]
let cgsol_sink = @n.xmsink.nsg13_hv_nmos[cgsol]
let cgdol_sink = @n.xmsink.nsg13_hv_nmos[cgdol]
let gm_switch = @n.xmswitch.nsg13_hv_nmos[gm]
let vdss_switch = @n.xmswitch.nsg13_hv_nmos[vdss]
let vds_switch = @n.xmswitch.nsg13_hv_nmos[vds]
let gm_cascode = @n.xmcascode.nsg13_hv_nmos[gm]
let vdss_cascode = @n.xmcascode.nsg13_hv_nmos[vdss]
let vds_cascode = @n.xmcascode.nsg13_hv_nmos[vds]
let cjd_cascode = @n.xmcascode.nsg13_hv_nmos[cjd]
let cgdol_cascode = @n.xmcascode.nsg13_hv_nmos[cgdol]
let cdd_cascode = @n.xmcascode.nsg13_hv_nmos[cdd]
let icell = i(vsense)
let headroom_v = vsink_v - vdss_sink
print vbias_v vcasc_v vsink_v vncas_v ids_sink icell gm_sink gds_sink vdss_sink vth_sink cgg_sink cgsol_sink cgdol_sink
print gm_switch vdss_switch vds_switch gm_cascode vdss_cascode vds_cascode cdd_cascode cjd_cascode cgdol_cascode headroom_v
set vbias_hold = "$&vbias_v"
alter rx 1e-3
alter vhold dc = $vbias_hold

{%- if sensitivities %}

* gate sensitivities, 1/I dI/dVg
alter vpsink acmag = 1
ac lin 1 10 10
let sens_sink = mag(i(vsense)) / {{ current }}
print sens_sink
alter vpsink acmag = 0
alter vpswitch acmag = 1
ac lin 1 10 10
let sens_switch = mag(i(vsense)) / {{ current }}
print sens_switch
alter vpswitch acmag = 0
alter vpcascode acmag = 1
ac lin 1 10 10
let sens_cascode = mag(i(vsense)) / {{ current }}
print sens_cascode
{%- endif %}
{%- if sweep %}

* output impedance over the output range
dc vout {{ sweep.start }} {{ sweep.stop }} 0.01
let rout = 1 / deriv(i(vsense))
meas dc rout_min_ohm min rout from={{ sweep.low }} to={{ sweep.high }}
{%- for name, vector, volts in sweep.finds %}
meas dc {{ name }} find {{ vector }} at={{ volts }}
{%- endfor %}
{%- endif %}
.endc
.end
