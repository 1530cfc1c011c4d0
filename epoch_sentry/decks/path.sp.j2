{%- from "transient.j2" import transient -%}
{%- from "slew.j2" import final_slew -%}
* epoch-sentry path deck {{ name }} {{ corner.name }}
.include "{{ model }}"
.include "cell.sp"

* supply and launch: rises, settles, falls, settles
vdd vdd 0 {{ corner.vdd }}
vin n0 0 pwl(0 0 {{ lead }} 0 {{ lead + ramp }} {{ corner.vdd }} {{ fall_start }} {{ corner.vdd }} {{ fall_start + ramp }} 0)

* stages, side inputs tied to a rail
{%- for stage in stages %}
x{{ loop.index }} {{ stage.nodes | join(' ') }} {{ stage.cell }}
c{{ loop.index }} n{{ loop.index }} 0 {{ stage.load_f }}
{%- endfor %}

.temp {{ corner.temp }}
.option noinit method={{ method }}{% for name, value in error_control.items() %} {{ name }}={{ value }}{% endfor %}
.save{% for index in range(stages | length + 1) %} v(n{{ index }}){% endfor %}

.control
set noaskquit
set numdgt=12
let vhalf = {{ corner.vdd }}/2
let vlow = {{ corner.vdd }}*0.1
let vhigh = {{ corner.vdd }}*0.9
let tstop = {{ tstop }}
{{ transient("", tmax, retries, retry_divisor) }}
{%- for launch in launches %}
{%- for stage in stages %}
{%- set before = launch.edges[loop.index0] %}
{%- set after = launch.edges[loop.index] %}
meas tran {{ launch.name }}_d{{ loop.index }} trig v(n{{ loop.index0 }}) val=$&vhalf {{ before }}=1 targ v(n{{ loop.index }}) val=$&vhalf {{ after }}=1
{{ final_slew(launch.name ~ "_s" ~ loop.index, launch.name ~ "_x", loop.index, "n" ~ loop.index, after, "") }}
{%- endfor %}
{%- endfor %}
{%- for stage in stages %}
meas tran r_v{{ loop.index }} find v(n{{ loop.index }}) at={{ fall_start }}
meas tran f_v{{ loop.index }} find v(n{{ loop.index }}) at={{ settled }}
{%- endfor %}
echo "@ case 0"
print {{ fields | join(' ') }}
echo "@ end 0"
echo "@ done cases 1"
.endc
.end
