* epoch-sentry preflight of {{ model_name }} through {{ osdi_name }}
.include "{{ model }}"

* one device of each card at full gate drive
vdd vdd 0 {{ vdd }}
{%- for card in cards %}
{%- if card.startswith('p') %}
v{{ card }} d_{{ card }} 0 0
N{{ card }} d_{{ card }} 0 vdd vdd {{ card }} l=20n nfin=1
{%- else %}
v{{ card }} d_{{ card }} 0 {{ vdd }}
N{{ card }} d_{{ card }} vdd 0 0 {{ card }} l=20n nfin=1
{%- endif %}
{%- endfor %}

.temp {{ temp }}
.control
set noaskquit
set numdgt=12
op
echo "@ case 0"
{%- for card in cards %}
let i_{{ card }} = i(v{{ card }})
print i_{{ card }}
{%- endfor %}
echo "@ end 0"
echo "@ done cases 1"
.endc
.end
