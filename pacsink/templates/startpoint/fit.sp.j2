* {{ model }} Id-Vgs at Vds = {{ vds }} V for the square-law fit
{% for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}
.option klu

XMfit d g 0 0 {{ model }} w={{ "%.4g" % w_um }}u l={{ "%.4g" % l_um }}u ng=1
Vd d 0 {{ vds }}
Vg g 0 0

.control
dc vg 0 {{ vgs_max }} 0.01
let id = -i(vd)
{%- for name, vgs in points %}
meas dc {{ name }} find id at={{ vgs }}
{%- endfor %}
.endc
.end
