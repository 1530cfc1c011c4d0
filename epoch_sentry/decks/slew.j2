{#- Output slew of the final transition -#}
{%- macro crossing(name, node, level, index, indent) -%}
{{ indent }}let {{ name }} = time[$&{{ index }}] + ({{ level }} - v({{ node }})[$&{{ index }}])*(time[$&{{ index }} + 1] - time[$&{{ index }}])/(v({{ node }})[$&{{ index }} + 1] - v({{ node }})[$&{{ index }}])
{%- endmacro -%}
{#- The slew runs from the last crossing of the start level before the 50% crossing to the first crossing
    of the end level after it. An input edge that couples into the output can dip it past the start level
    and back before the edge, and the first crossing would start the slew at that dip. -#}
{%- macro final_slew(slew, stem, suffix, node, edge, indent) -%}
{%- if edge == 'fall' %}
{%- set start, end, beyond, past = 'vhigh', 'vlow', 'gt', 'lt' %}
{%- set first, last = stem ~ 'h' ~ suffix, stem ~ 'l' ~ suffix %}
{%- else %}
{%- set start, end, beyond, past = 'vlow', 'vhigh', 'lt', 'gt' %}
{%- set first, last = stem ~ 'l' ~ suffix, stem ~ 'h' ~ suffix %}
{%- endif %}
{%- set middle, count = stem ~ 'm' ~ suffix, stem ~ 'n' ~ suffix %}
{%- set before, after, found = stem ~ 'j' ~ suffix, stem ~ 'k' ~ suffix, stem ~ 'f' ~ suffix %}
{{ indent }}meas tran {{ middle }} when v({{ node }})=$&vhalf {{ edge }}=1
{{ indent }}let {{ count }} = vector(length(time))
{{ indent }}let {{ before }} = vecmax({{ count }}*(v({{ node }}) {{ beyond }} {{ start }})*(time lt {{ middle }}))
{{ indent }}let {{ after }} = vecmin({{ count }} + length(time)*(1 - (v({{ node }}) {{ past }} {{ end }})*(time gt {{ middle }}))) - 1
{{ indent }}let {{ found }} = ({{ after }} lt length(time) - 1) and (v({{ node }})[$&{{ before }}] {{ beyond }} {{ start }})
{{ indent }}if {{ found }}
{{ crossing(first, node, start, before, indent ~ "  ") }}
{{ crossing(last, node, end, after, indent ~ "  ") }}
{{ indent }}  let {{ slew }} = {{ last }} - {{ first }}
{{ indent }}else
{{ indent }}  echo "final transition of v({{ node }}) through {{ start }} and {{ end }} failed"
{{ indent }}end
{%- endmacro -%}
