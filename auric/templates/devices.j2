{# Device lines of the sky130 primitives. A multiple carries mult as well as m, because the
   models scale their mismatch with mult and m alone draws one finger's spread for all.
   A count given as a parameter reference (the batch decks) is always written. #}
{% macro count(m) %}{% if m is string or m > 1 %} m={{ m }} mult={{ m }}{% endif %}{% endmacro %}
{% macro nfet(name, d, g, s, dev, w, l, m=1) %}X{{ name }} {{ d }} {{ g }} {{ s }} vss sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }}{{ count(m) }}{% endmacro %}
{% macro pfet(name, d, g, s, dev, w, l, m=1) %}X{{ name }} {{ d }} {{ g }} {{ s }} vdd sky130_fd_pr__{{ dev }} w={{ w }} l={{ l }}{{ count(m) }}{% endmacro %}
{% macro tgate(name, a, b, on, off, size) %}{{ nfet(name ~ "n", a, on, b, "nfet_01v8_lvt", size.wn, size.ln) }}
{{ pfet(name ~ "p", a, off, b, "pfet_01v8_lvt", size.wp, size.lp) }}{% endmacro %}
{% macro inverter(name, input, output, size) %}{{ nfet(name ~ "n", output, input, "vss", "nfet_01v8", size.wn, size.l) }}
{{ pfet(name ~ "p", output, input, "vdd", "pfet_01v8", size.wp, size.l) }}{% endmacro %}
{% macro mim(name, top, bottom, w, l, m=1) %}X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ w }} l={{ l }}{{ count(m) }}{% endmacro %}
