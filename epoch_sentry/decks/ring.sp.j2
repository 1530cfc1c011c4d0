{%- from "transient.j2" import transient -%}
* epoch-sentry ring deck {{ cell }} {{ corner.name }} ({{ stages }} stages, {{ pin }} switching)
.include "{{ model }}"
.include "cell.sp"

.param vdd={{ corner.vdd }}
{%- for name in params %}
.param {{ name }}={{ initial[name] }}
{%- endfor %}

* supply
vdd vdd 0 {vdd}

* stages: the switching input of stage k is node n{k}, its output n{k+1}
{%- for stage in stage_list %}
{%- for side in side_pins %}
vside_{{ stage }}_{{ side | lower }} s{{ stage }}_{{ side | lower }} 0 {lvl_{{ stage }}_{{ side | lower }}*vdd}
{%- endfor %}
x{{ stage }} {{ nodes[stage] | join(' ') }} {{ cell }}{% for device in devices %} dvt_{{ device }}={d_{{ stage }}_{{ device }}}{% endfor %}
cring{{ stage }} n{{ stage }} 0 {cl_{{ stage }}}
{%- endfor %}

.ic v(n0)=0
* start the operating point from the levels that the initial condition sets, so that it needs no gmin stepping
.nodeset{% for stage in stage_list[1:] %} v(n{{ stage }})={{ corner.vdd if stage % 2 else 0 }}{% endfor %}
.temp {{ corner.temp }}
.option noinit method={{ method }}
.save v(n{{ probe }})

.control
set noaskquit
set numdgt=12
setplot const
let vhalf = {{ corner.vdd }}/2

* cases of this deck
{%- for name, values in case_vectors.items() %}
compose c_{{ name }} values {{ values | join(' ') }}
{%- endfor %}

* calibration: the period of the first case from a long, coarse transient
let tstop = {{ calibration_periods }}*{{ period_guess }}
let period = tstop*{{ points_per_period }}/{{ calibration_points }}
{{ transient("", 'period/' ~ points_per_period, retries, retry_divisor) }}
meas tran calibration_periods trig v(n{{ probe }}) val=$&vhalf rise={{ settle_periods }} targ v(n{{ probe }}) val=$&vhalf rise={{ settle_periods + 2 }}
meas tran first_rise when v(n{{ probe }})=$&vhalf rise=1
let span = calibration_periods/2
let start = first_rise
echo "@ case cal"
print span start points tries short
echo "@ end cal"

* a heavy load on a node that starts at zero delays the first edges, so the
* stop time of each case adds half as much again as the calibration's start
let period = span
let tstop = 1.5*start + {{ stop_periods }}*period
destroy all

* every case in this session, at the calibrated step and stop time
foreach case {{ case_indices | join(' ') }}
  setplot const
{%- for name in params %}
  let cur = c_{{ name }}[$case]
  alterparam {{ name }} = $&cur
{%- endfor %}
  reset
{{ transient("  ", 'period/' ~ points_per_period, retries, retry_divisor) }}
  meas tran counted_periods trig v(n{{ probe }}) val=$&vhalf rise={{ settle_periods }} targ v(n{{ probe }}) val=$&vhalf rise={{ settle_periods + measured_periods }}
  let period_found = counted_periods/{{ measured_periods }}
  echo "@ case $case"
  print period_found points tries short
  echo "@ end $case"
  destroy all
end
echo "@ done cases {{ case_indices | length }}"
quit
.endc
.end
