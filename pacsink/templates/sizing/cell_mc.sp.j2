* cell_mc: one unit cell, switch on, {{ "vbias servo without mismatch" if servo else "mismatch sample at a fixed vbias" }} ({{ title }})
{%- for line in libraries %}
{{ line }}
{%- endfor %}
{%- if seed is not none %}
.option seed={{ seed }}
{%- endif %}
.option reltol={{ reltol }}
.temp {{ temp }}

{{ icell }}
* BENCH
xdut iout vbias vcasc row_n prev_n col_n dvdd 0 icell
vout iout 0 {{ vout }}
vb vbias 0 {{ vbias }}
vc vcasc 0 {{ vcasc }}
vd dvdd 0 {{ dvdd }}
vrow row_n 0 0
vprev prev_n 0 0
vcol col_n 0 0

.control
* twelve digits, so that vcasc reads back as vbias plus its offset
set numdgt=12
{%- if servo %}
* SERVO VBIAS
let iunit = {{ current }}
let vlow = {{ servo.low }}
let vhigh = {{ servo.high }}
let vmid = vlow
repeat {{ servo.steps }}
let vmid = (vlow + vhigh) / 2
alter vb dc = vmid
alter vc dc = vmid + {{ offset }}
op
let isink = -i(vout)
if isink > iunit
let vhigh = vmid
else
let vlow = vmid
end
destroy all
end
let vservo = (vlow + vhigh) / 2
alter vb dc = vservo
alter vc dc = vservo + {{ offset }}
{%- endif %}

* CELL CURRENT
op
let icell_a = -i(vout)
let vbias_v = v(vbias)
let vcasc_v = v(vcasc)
let delvto_sink = @n.xdut.xmsink.nsg13_hv_nmos[delvto]
print icell_a vbias_v vcasc_v delvto_sink
.endc
.end
