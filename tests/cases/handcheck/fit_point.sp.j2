* {{ model }} drain current at one bias point, against the square-law fit: {{ title }}
{% for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp }}

XMfit d g 0 0 {{ model }} w={{ "%.4g" % w_um }}u l={{ "%.4g" % l_um }}u ng=1
Vd d 0 {{ vds }}
Vg g 0 {{ vgs }}

.control
op
let id_point = -i(vd)
print id_point
.endc
.end
