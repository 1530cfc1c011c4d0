{#- A transient that stops short is run again with a finer largest step, at most `retries` times -#}
{%- macro transient(indent, tmax, retries, retry_divisor, level="") -%}
{{ indent }}let tmax = {{ tmax }}
{% if level -%}
{{ indent }}let tries_v = {{ level }}
{{ indent }}set tries = "$&tries_v"
{% else -%}
{{ indent }}set tries = 0
{% endif -%}
{{ indent }}tran $&tmax $&tstop 0 $&tmax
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
{{ indent }}  tran $&tmax $&tstop 0 $&tmax
{{ indent }}  let short = time[length(time)-1] lt 0.9999*tstop
{{ indent }}end
{{ indent }}let points = length(time)
{{ indent }}let tries = $tries
{%- endmacro -%}
