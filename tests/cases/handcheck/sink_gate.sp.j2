* gate capacitance of one sink on the vbias line, at the bias and in strong inversion: {{ title }}
{% for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}

* drain at the gate voltage keeps the sink saturated
XMsink d g 0 0 {{ model }} w={{ "%.4g" % w_um }}u l={{ "%.4g" % l_um }}u ng={{ ng }}
Vd d 0 {{ vbias }}
Vg g 0 {{ vbias }}

.control
op
let ids_bias = @n.xmsink.nsg13_hv_nmos[ids]
let cgg_bias = @n.xmsink.nsg13_hv_nmos[cgg]
let cgsol_bias = @n.xmsink.nsg13_hv_nmos[cgsol]
let cgdol_bias = @n.xmsink.nsg13_hv_nmos[cgdol]
print ids_bias cgg_bias cgsol_bias cgdol_bias
alter vg dc = {{ vgs_strong }}
alter vd dc = {{ vds_strong }}
op
let cgg_strong = @n.xmsink.nsg13_hv_nmos[cgg]
print cgg_strong
.endc
.end
