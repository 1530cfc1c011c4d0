{%- from "transient.j2" import transient -%}
{%- from "slew.j2" import final_slew -%}
{%- macro edges(prefix, indent) -%}
{{ indent }}meas tran {{ prefix }}d1 trig v({{ pin | lower }}) val=$&vhalf rise=1 targ v({{ output | lower }}) val=$&vhalf {{ out_first }}=1
{{ indent }}meas tran {{ prefix }}d2 trig v({{ pin | lower }}) val=$&vhalf fall=1 targ v({{ output | lower }}) val=$&vhalf {{ out_second }}=1
{{ final_slew(prefix ~ "s1", prefix ~ "x", "1", output | lower, out_first, indent) }}
{{ final_slew(prefix ~ "s2", prefix ~ "x", "2", output | lower, out_second, indent) }}
{%- endmacro -%}
{%- macro samples(indent) -%}
{%- for name in crossings %}
{{ indent }}let k_{{ name }} = floor(mean(time lt x{{ name }})*length(time) + 0.5) - 2
{%- for index in range(4) %}
{{ indent }}let x{{ name }}_t{{ index }} = time[$&k_{{ name }}]
{{ indent }}let x{{ name }}_v{{ index }} = v({{ output | lower }})[$&k_{{ name }}]
{%- if not loop.last %}
{{ indent }}let k_{{ name }} = k_{{ name }} + 1
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endmacro -%}
{%- macro marker(name, start, spacing, count) -%}
v{{ name }} {{ name }} 0 pwl({% for k in range(count) %}{{ ' ' if k else '' }}{ {{- start }}+{{ k }}*{{ spacing -}} } {{ k % 2 }}{% endfor %})
r{{ name }} {{ name }} 0 1meg
{%- endmacro -%}
* epoch-sentry arc deck {{ cell }} {{ arc_label }} {{ corner.name }} ({{ rule }})
.include "{{ model }}"
.include "cell.sp"

.param vdd={{ corner.vdd }} slew={{ initial.slew }} cl={{ initial.load }} settle={{ initial.settle }}
.param lead={{ lead }}
.param ramp={slew/0.8}
{%- if windowed %}
.param w1s={{ initial.w1s }} w1d={{ initial.w1d }} w2s={{ initial.w2s }} w2d={{ initial.w2d }}
{%- endif %}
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
{#- The operating point starts from the output's level before the first edge, because without it one
    MAJIxp5_ASAP7_75t_R Monte Carlo sample at ss_0p50 converged to 8.5e16 V on the output, and at ff_0p77
    no stepping found that of OAI22xp5_ASAP7_75t_R B1 with A1 and A2 high #}
.nodeset v({{ output | lower }})={{ corner.vdd if out_first == 'fall' else 0 }}
{%- if windowed %}

* step markers: unconnected sources whose corners are breakpoints, dense
* over each input ramp and around each output crossing of the nominal run
{{ marker("mark_in1", "lead", "ramp/" ~ (ramp_corners - 1), ramp_corners) }}
{{ marker("mark_out1", "w1s", "w1d", window_corners) }}
{{ marker("mark_in2", "lead+ramp+settle", "ramp/" ~ (ramp_corners - 1), ramp_corners) }}
{{ marker("mark_out2", "w2s", "w2d", window_corners) }}
{%- endif %}

.temp {{ corner.temp }}
.option noinit method={{ method }}{% for name, value in error_control.items() %} {{ name }}={{ value }}{% endfor %}
.save v({{ pin | lower }}) v({{ output | lower }}){% if charges %} i(vin) i(vdd){% endif %}

.control
set noaskquit
set numdgt=12
setplot const
let vhalf = {{ corner.vdd }}/2
let vlow = {{ corner.vdd }}*0.1
let vhigh = {{ corner.vdd }}*0.9

* cases of this deck
{%- for name, values in case_vectors.items() %}
compose c_{{ name }} values {{ values | join(' ') }}
{%- endfor %}
{%- if calibrate %}

* calibration transient at the largest slew and load
let tstop = {{ lead }} + 2*({{ initial.slew }}/0.8 + {{ initial.settle }})
{{ transient("", 'tstop/' ~ points, retries, retry_divisor) }}
{{ edges("cal_", "") }}
let span = abs(cal_d1) + abs(cal_d2) + cal_s1 + cal_s2
echo "@ case cal"
print span points tries short
echo "@ end cal"
set span = "$&span"
destroy all
{%- endif %}

* grid loop: every case in this session
foreach case {{ case_indices | join(' ') }}
  setplot const
  let ramp_v = c_slew[$case]/0.8
{%- if calibrate %}
  let settle = {{ slot_ramps }}*ramp_v + {{ slot_spans }}*$span*(c_load[$case] + {{ load_min }})/({{ load_max }} + {{ load_min }})
{%- else %}
  let settle = c_settle[$case]
{%- endif %}
  let end1 = {{ lead }} + ramp_v + settle
  let tstop = {{ lead }} + 2*(ramp_v + settle)
  let end2 = tstop - tstop/{{ points }}
  let cur = c_slew[$case]
  alterparam slew = $&cur
  let cur = c_load[$case]
  alterparam cl = $&cur
  alterparam settle = $&settle
{%- for name in window_params + shift_params %}
  let cur = c_{{ name }}[$case]
  alterparam {{ name }} = $&cur
{%- endfor %}
  reset
{%- if levels %}
{{ transient("  ", 'tstop/' ~ points ~ '/c_start[$case]', retries, retry_divisor, 'c_level[$case]') }}
{%- else %}
{{ transient("  ", 'tstop/' ~ points, retries, retry_divisor) }}
{%- endif %}
{{ edges("", "  ") }}
  meas tran v_end1 find v({{ output | lower }}) at=$&end1
  meas tran v_end2 find v({{ output | lower }}) at=$&end2
{%- if cubic %}
{{ samples("  ") }}
{%- endif %}
{%- if charges %}
  meas tran q_in1 integ i(vin) from={{ lead }} to=$&end1
  meas tran q_in2 integ i(vin) from=$&end1 to=$&tstop
  meas tran q_dd1 integ i(vdd) from={{ lead }} to=$&end1
  meas tran q_dd2 integ i(vdd) from=$&end1 to=$&tstop
{%- endif %}
  echo "@ case $case"
  print {{ fields | join(' ') }}
  echo "@ end $case"
  destroy all
end
echo "@ done cases {{ case_indices | length }}"
quit
.endc
.end
