* {{ name }}: Vbias generator of CSDAC8
{%- macro mos(name, d, g, s, b, model, group, w=none, ng=none) %}
{%- set p = cell[group] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ model }} w={{ (w if w is not none else p.w_um) | um }}u l={{ p.l_um | um }}u ng={{ ng if ng is not none else p.ng }}
{%- endmacro %}
{%- macro rppd(name, a, b, group) %}
{%- set p = cell[group] %}
X{{ name }} {{ a }} {{ b }} vss rppd w={{ p.w_um | um }}u l={{ p.l_um | um }}u b={{ p.get("b", 0) }}
{%- endmacro %}
{%- macro string(name, a, b, group) %}
{%- set p = cell[group] %}
{%- for index in range(1, p.segments + 1) %}
{%- set left = a if index == 1 else name | lower ~ (index - 1) %}
{%- set right = b if index == p.segments else name | lower ~ index %}
X{{ name }}{{ index }} {{ left }} {{ right }} vss rppd w={{ p.w_um | um }}u l={{ p.l_um | um }}u b=0
{%- endfor %}
{%- endmacro %}
{%- macro cmim(name, plus, minus, group) %}
{%- set p = cell[group] %}
X{{ name }} {{ plus }} {{ minus }} cap_cmim w={{ p.w_um | um }}u l={{ p.l_um | um }}u
{%- endmacro %}
{%- macro leg(name, drain, cascode_drain, units) %}
{{- mos("M" ~ name, drain, "drive", "avdd", "avdd", "pmos", "Mleg", w=cell.Mleg.w_um * units, ng=units) }}
{{- mos("M" ~ name ~ "cascode", cascode_drain, "cascode", drain, "avdd", "pmos", "Mlegcascode", w=cell.Mlegcascode.w_um * units, ng=units) }}
{%- endmacro %}
{%- set lift_drive = "lift_drive" if probe else "lift" %}
{%- set rep_drive = "rep_drive" if probe else "rep" %}
{%- set drain_gate = "drain_gate" if probe else "drain" %}
{%- set casc_drain_gate = "casc_drain_gate" if probe else "casc_drain" %}
.subckt {{ name }} vbias vcasc bias2 bias1 bias0 avdd dvdd vss{% if probe %} lift_drive lift rep_drive rep drain drain_gate casc_drain casc_drain_gate{% endif %}

* BANDGAP CORE
XQsmall collector_low vbg emitter vss npn13G2 Nx={{ cell.Qsmall.nx }}
{%- for index in range(1, cell.Qbig.count + 1) %}
XQbig{{ index }} drive_low vbg emitter_big vss npn13G2 Nx={{ cell.Qbig.nx }}
{%- endfor %}
{{- string("Rptat", "emitter_big", "emitter", "Rptat") }}
{{- string("Rsum", "emitter", "vss", "Rsum") }}

* COLLECTOR CASCODES
* They hold both collectors near vbg. With the collectors on the mirror the npn avalanche current
* flows into vbg and moves the reference current by about 1% over AVDD. Their gate is the top of
* Mlift, so the collectors sit one gate drop less one cascode drop above vbg in every state. A gate
* at a fixed level let a fast AVDD ramp leave vbg above the collectors, where both npn saturate.
{{- mos("Mcascodesmall", "collector", "lift", "collector_low", "vss", "nmos", "Mcascodesmall") }}
{{- mos("Mcascodebig", "drive", "lift", "drive_low", "vss", "nmos", "Mcascodebig") }}

* CORE MIRROR
{{- mos("Mmirror1", "collector", "collector", "avdd", "avdd", "pmos", "Mmirror") }}
{{- mos("Mmirror2", "drive", "collector", "avdd", "avdd", "pmos", "Mmirror") }}
{{- cmim("Ccompensate", "drive", "avdd", "Ccompensate") }}

* BASE DRIVER AND CONVERSION RESISTOR
* The driver current is vbg over the conversion string; the trim segment sets the nominal current.
{{- mos("Mdriver", "drive_source", "drive", "avdd", "avdd", "pmos", "Mdriver") }}
{{- mos("Mdrivercascode", lift_drive, "cascode", "drive_source", "avdd", "pmos", "Mdrivercascode") }}
{{- mos("Mlift", "lift", "lift", "vbg", "vss", "nmos", "Mlift") }}
{{- string("Rconvert", "vbg", "convert_trim", "Rconvert") }}
{{- rppd("Rconvert_trim", "convert_trim", "vss", "Rconvert_trim") }}

* OUTPUT LEGS
{{- leg("legbase", "leg_base", "rep", 16) }}
{{- leg("leg0", "leg0", "rep", 1) }}
{{- leg("leg1", "leg1", "rep", 2) }}
{{- leg("leg2", "leg2", "rep", 4) }}

* SETTING LEVEL SHIFTERS
* A high bit pulls its select line low, which turns the dump switch off and adds the leg to rep.
* The pull-ups are short enough that on a carry (3 to 4) the old legs leave rep within a few ns of
* the new one entering, since the charge of the overlap adds to the step of vbias.
{%- for bit in range(3) %}
{{- mos("Mshift" ~ bit, "select" ~ bit, "bias" ~ bit, "vss", "vss", "nmos", "Mshift") }}
{%- endfor %}
{%- for bit in range(3) %}
{{- mos("Mpullup" ~ bit, "select" ~ bit, "pbias", "avdd", "avdd", "pmos", "Mpullup") }}
{%- endfor %}

* LEG DUMP SWITCHES
{{- mos("Mdump0", "leg0", "select0", "vss", "vss", "nmos", "Mdump") }}
{{- mos("Mdump1", "leg1", "select1", "vss", "vss", "nmos", "Mdump") }}
{{- mos("Mdump2", "leg2", "select2", "vss", "vss", "nmos", "Mdump2") }}

* BIAS OUTPUTS
{{- mos("Mlegnbias", "leg_nbias", "drive", "avdd", "avdd", "pmos", "Mlegnbias") }}
{{- mos("Mcascodenbias", "nbias", "cascode", "leg_nbias", "avdd", "pmos", "Mcascodenbias") }}
{{- mos("Mnbias", "nbias", "nbias", "vss", "vss", "nmos", "Mnbias") }}
{{- mos("Msinkpbias", "pbias", "nbias", "vss", "vss", "nmos", "Msinkpbias") }}
{{- mos("Mpbias", "pbias", "pbias", "avdd", "avdd", "pmos", "Mpbias") }}

* CASCODE GATE BIAS
{{- mos("Msinkcascode", "cascode", "nbias", "vss", "vss", "nmos", "Msinkcascode") }}
{{- mos("Mcascodegate", "cascode", "cascode", "avdd", "avdd", "pmos", "Mcascodegate") }}

* START-UP
* Cstart slows the start node, so that kick and sense do not relax against each other while AVDD
* is still below about 1.6 V on a slow ramp. The sense is a copy of the core mirror's current, not
* nbias: nbias follows the driver current that the start-up itself sets, and on a 1 ms ramp at ss and
* -40 C it released the start-up with vbg at 0.54 V and both npn nearly off.
{{- mos("Mstartload", "start", "vbg", "avdd", "avdd", "pmos", "Mstartload") }}
{{- mos("Mstartcopy", "start_sense", "collector", "avdd", "avdd", "pmos", "Mstartcopy") }}
{{- mos("Mstartmirror", "start_sense", "start_sense", "vss", "vss", "nmos", "Mstartmirror") }}
{{- mos("Mstartsense", "start", "start_sense", "vss", "vss", "nmos", "Mstartsense") }}
{{- mos("Mstartdrive", "drive", "start", "vss", "vss", "nmos", "Mstartdrive") }}
{{- mos("Mstartcascode", "cascode", "start", "vss", "vss", "nmos", "Mstartdrive") }}
{{- cmim("Cstart", "start", "vss", "Cstart") }}

* REPLICAS
{%- for index in range(1, cell.replica.count + 1) %}
Xreplica{{ index }} {{ rep_drive }} vbias_replica vcasc vss vss vss dvdd vss icell
{%- endfor %}
{{- cmim("Crep", "rep", "avdd", "Crep") }}

* REPLICA GATE FILTER
* The replica gates take vbias through a slow filter whose other side is the loop signal at shift,
* so a kick on the line reaches the replicas spread over microseconds and the loop hardly answers it.
* Cfilter must be large against the replica gates and the resistor's own capacitance. Inside the loop
* the replicas see shift through that divider, so on a setting step the line moves by its inverse
* more than the replicas need and then relaxes with the filter.
{{- rppd("Rfilter", "vbias", "vbias_replica", "Rfilter") }}
{{- cmim("Cfilter", "vbias_replica", "shift", "Cfilter") }}

* TARGET AT AVDD - 1.0 V
{{- rppd("Rtarget", "avdd", "target", "Rtarget") }}
{{- mos("Mtarget_sink", "target", "nbias", "vss", "vss", "nmos", "Mtarget_sink") }}

* ERROR AMPLIFIER
* Folded mirrors keep amp_out free of the input common mode, which follows AVDD.
{{- mos("Mtail", "tail", "nbias", "vss", "vss", "nmos", "Mtail") }}
{{- mos("Minput_rep", "rep_fold", "rep", "tail", "vss", "nmos", "Minput") }}
{{- mos("Minput_target", "target_fold", "target", "tail", "vss", "nmos", "Minput") }}
{{- mos("Mfold_rep", "rep_fold", "rep_fold", "avdd", "avdd", "pmos", "Mfold") }}
{{- mos("Msource_out", "amp_out", "rep_fold", "avdd", "avdd", "pmos", "Mfold") }}
{{- mos("Mfold_target", "target_fold", "target_fold", "avdd", "avdd", "pmos", "Mfold") }}
{{- mos("Mfold_mirror", "sink_gate", "target_fold", "avdd", "avdd", "pmos", "Mfold") }}
{{- mos("Msink_diode", "sink_gate", "sink_gate", "vss", "vss", "nmos", "Mfold_sink") }}
{{- mos("Msink_out", "amp_out", "sink_gate", "vss", "vss", "nmos", "Mfold_sink") }}

* LOOP ZERO
{{- rppd("Rzero", "amp_out", "zero", "Rzero") }}
{%- for index in range(1, cell.Czero.count + 1) %}
{{- cmim("Czero" ~ index, "zero", "vss", "Czero") }}
{%- endfor %}

* FILTER DRIVE
{{- mos("Mshift", "avdd", "amp_out", "shift", "vss", "nmos", "Mshift_follower") }}
{{- mos("Mshift_sink", "shift", "nbias", "vss", "vss", "nmos", "Mshift_sink") }}

* VBIAS OUTPUT STAGE
* Super source follower. Rdrain sets the follower current and the local loop gain, and is kept short
* so that the pole at drain stays well above the crossover of the local loop.
{{- mos("Mfollower", "drain", "amp_out", "vbias", "vss", "nmos", "Mfollower") }}
{{- rppd("Rdrain", "avdd", "drain", "Rdrain") }}
{{- mos("Mshunt", "vbias", drain_gate, "avdd", "avdd", "pmos", "Mshunt") }}
{{- mos("Msink", "vbias", "nbias", "vss", "vss", "nmos", "Msink") }}

* VCASC OFFSET STACK
* Mcasc_diode runs at the current density of Mcasc_follower with the same source voltage, so
* vcasc - vbias is the drop across Rcasc_offset.
{{- mos("Mcasc_source", "casc_gate", "pbias", "avdd", "avdd", "pmos", "Mcasc_source") }}
{{- mos("Mcasc_diode", "casc_gate", "casc_gate", "casc_mid", "vss", "nmos", "Mcasc_diode") }}
{{- rppd("Rcasc_offset", "casc_mid", "vbias", "Rcasc_offset") }}

* VCASC OUTPUT STAGE
{{- mos("Mcasc_follower", "casc_drain", "casc_gate", "vcasc", "vss", "nmos", "Mcasc_follower") }}
{{- rppd("Rcasc_drain", "avdd", "casc_drain", "Rcasc_drain") }}
{{- mos("Mcasc_shunt", "vcasc", casc_drain_gate, "avdd", "avdd", "pmos", "Mcasc_shunt") }}
{{- mos("Mcasc_sink", "vcasc", "nbias", "vss", "vss", "nmos", "Mcasc_sink") }}
{{- cmim("Ccasc", "vcasc", "vss", "Ccasc") }}
.ends {{ name }}
