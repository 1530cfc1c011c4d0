{%- macro transient(indent) -%}
{{ indent }}let tmax = tstep
{{ indent }}set tries = 0
{{ indent }}tran $&tstep $&tstop 0 $&tmax
{{ indent }}let short = time[length(time)-1] lt 0.9999*tstop
{{ indent }}while short
{{ indent }}  if $tries ge {{ retries }}
{{ indent }}    break
{{ indent }}  end
{{ indent }}  let tries_v = $tries + 1
{{ indent }}  set tries = "$&tries_v"
{{ indent }}  destroy
{{ indent }}  setplot const
{{ indent }}  let tmax = tmax/{{ retry_divisor }}
{{ indent }}  tran $&tstep $&tstop 0 $&tmax
{{ indent }}  let short = time[length(time)-1] lt 0.9999*tstop
{{ indent }}end
{%- endmacro -%}
* epoch-sentry arc deck {{ cell }} {{ arc_label }} {{ corner.name }}
.include "{{ model }}"
.include "cell.sp"

.param vdd={{ corner.vdd }} slew={{ calibration.slew }} cl={{ calibration.load }} settle={{ calibration.settle }}
.param lead={{ lead }}
.param ramp={slew/0.8}
{%- for name in shift_params %}
.param {{ name }}=0
{%- endfor %}

* supply and side inputs
vdd vdd 0 {vdd}
{%- for pin, level in side.items() %}
vside_{{ pin | lower }} {{ pin | lower }} 0 {{ 'vdd' if level else '0' }}
{%- endfor %}

* switching input: rises, holds for one slot, falls
vin {{ pin | lower }} 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd} {lead+ramp+settle} {vdd} {lead+2*ramp+settle} 0)

xdut {{ nodes | join(' ') }} {{ cell }}{% for name in shift_params %} {{ name }}={ {{- name -}} }{% endfor %}
cload {{ output | lower }} 0 {cl}

.temp {{ corner.temp }}
.option noinit method={{ method }}
.save v({{ pin | lower }}) v({{ output | lower }}) i(vin) i(vdd)

.control
set noaskquit
setplot const
let vhalf = {{ corner.vdd }}/2
let vlow = {{ corner.vdd }}*0.1
let vhigh = {{ corner.vdd }}*0.9

* cases of this deck
{%- for name, values in case_vectors.items() %}
compose c_{{ name }} values {{ values | join(' ') }}
{%- endfor %}

* calibration transient at the largest slew and load
let tstop = {{ lead }} + 2*({{ calibration.slew }}/0.8 + {{ calibration.settle }})
let tstep = tstop/{{ points }}
{{ transient("") }}
meas tran cal_d1 trig v({{ pin | lower }}) val=$&vhalf rise=1 targ v({{ output | lower }}) val=$&vhalf {{ out_first }}=1
meas tran cal_d2 trig v({{ pin | lower }}) val=$&vhalf fall=1 targ v({{ output | lower }}) val=$&vhalf {{ out_second }}=1
{%- if out_first == 'fall' %}
meas tran cal_s1 trig v({{ output | lower }}) val=$&vhigh fall=1 targ v({{ output | lower }}) val=$&vlow fall=1
meas tran cal_s2 trig v({{ output | lower }}) val=$&vlow rise=1 targ v({{ output | lower }}) val=$&vhigh rise=1
{%- else %}
meas tran cal_s1 trig v({{ output | lower }}) val=$&vlow rise=1 targ v({{ output | lower }}) val=$&vhigh rise=1
meas tran cal_s2 trig v({{ output | lower }}) val=$&vhigh fall=1 targ v({{ output | lower }}) val=$&vlow fall=1
{%- endif %}
let span = abs(cal_d1) + abs(cal_d2) + cal_s1 + cal_s2
echo "@ cal span = $&span"
echo "@ cal tries = $tries"
echo "@ cal short = $&short"
set span = "$&span"
destroy all

* grid loop: every case in this session
foreach case {{ case_indices | join(' ') }}
  setplot const
  let ramp_v = c_slew[$case]/0.8
  let settle_v = {{ slot_ramps }}*ramp_v + {{ slot_spans }}*$span*(c_load[$case] + {{ load_min }})/({{ load_max }} + {{ load_min }})
  let end1 = {{ lead }} + ramp_v + settle_v
  let tstop = {{ lead }} + 2*(ramp_v + settle_v)
  let tstep = tstop/{{ points }}
  let end2 = tstop - tstep
  let cur = c_slew[$case]
  alterparam slew = $&cur
  let cur = c_load[$case]
  alterparam cl = $&cur
  alterparam settle = $&settle_v
{%- for name in shift_params %}
  let cur = c_{{ name }}[$case]
  alterparam {{ name }} = $&cur
{%- endfor %}
  reset
{{ transient("  ") }}
  meas tran d1 trig v({{ pin | lower }}) val=$&vhalf rise=1 targ v({{ output | lower }}) val=$&vhalf {{ out_first }}=1
  meas tran d2 trig v({{ pin | lower }}) val=$&vhalf fall=1 targ v({{ output | lower }}) val=$&vhalf {{ out_second }}=1
{%- if out_first == 'fall' %}
  meas tran s1 trig v({{ output | lower }}) val=$&vhigh fall=1 targ v({{ output | lower }}) val=$&vlow fall=1
  meas tran s2 trig v({{ output | lower }}) val=$&vlow rise=1 targ v({{ output | lower }}) val=$&vhigh rise=1
{%- else %}
  meas tran s1 trig v({{ output | lower }}) val=$&vlow rise=1 targ v({{ output | lower }}) val=$&vhigh rise=1
  meas tran s2 trig v({{ output | lower }}) val=$&vhigh fall=1 targ v({{ output | lower }}) val=$&vlow fall=1
{%- endif %}
  meas tran v_end1 find v({{ output | lower }}) at=$&end1
  meas tran v_end2 find v({{ output | lower }}) at=$&end2
  meas tran q_in1 integ i(vin) from={{ lead }} to=$&end1
  meas tran q_in2 integ i(vin) from=$&end1 to=$&tstop
  meas tran q_dd1 integ i(vdd) from={{ lead }} to=$&end1
  meas tran q_dd2 integ i(vdd) from=$&end1 to=$&tstop
  echo "@ $case d1 = $&d1"
  echo "@ $case d2 = $&d2"
  echo "@ $case s1 = $&s1"
  echo "@ $case s2 = $&s2"
  echo "@ $case v_end1 = $&v_end1"
  echo "@ $case v_end2 = $&v_end2"
  echo "@ $case q_in1 = $&q_in1"
  echo "@ $case q_in2 = $&q_in2"
  echo "@ $case q_dd1 = $&q_dd1"
  echo "@ $case q_dd2 = $&q_dd2"
  echo "@ $case window = $&end1"
  echo "@ $case tries = $tries"
  echo "@ $case short = $&short"
  destroy all
end
echo "@ done cases = {{ case_indices | length }}"
quit
.endc
.end
