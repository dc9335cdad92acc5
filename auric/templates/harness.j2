{# Shared parts of every bench: supplies, references, clocks and the cell with its load #}
{% macro supplies() %}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {{ bench.vcm }}
vrefp refp 0 {{ bench.vrefp }}
vrefn refn 0 {{ bench.vrefn }}
{% endmacro %}
{% macro clocks(latch="clkl") %}
* clocks: {{ bench.period_ns }} ns period, {{ bench.edge_ns }} ns edges
vclk1 clk1 0 pulse(0 {vdd} {{ clock.clk1.rise }}n {{ bench.edge_ns }}n {{ bench.edge_ns }}n {{ clock.clk1.width }}n {{ bench.period_ns }}n)
vclk1a clk1a 0 pulse(0 {vdd} {{ clock.clk1a.rise }}n {{ bench.edge_ns }}n {{ bench.edge_ns }}n {{ clock.clk1a.width }}n {{ bench.period_ns }}n)
vclk2 clk2 0 pulse(0 {vdd} {{ clock.clk2.rise }}n {{ bench.edge_ns }}n {{ bench.edge_ns }}n {{ clock.clk2.width }}n {{ bench.period_ns }}n)
vclkl {{ latch }} 0 pulse(0 {vdd} {{ clock.clkl.rise }}n {{ bench.edge_ns }}n {{ bench.edge_ns }}n {{ clock.clkl.width }}n {{ bench.period_ns }}n)
{% endmacro %}
{% macro cell(name, inp, inn, refp="refp", refn="refn", vcm="vcm", clkl="clkl", q=None, qb=None) %}
{% set q = q or name ~ "_q" %}
{% set qb = qb or name ~ "_qb" %}
x{{ name }} {{ inp }} {{ inn }} {{ refp }} {{ refn }} {{ vcm }} clk1 clk1a clk2 {{ clkl }} {{ q }} {{ qb }} vdd vss comparator
c{{ name }}_q {{ q }} 0 {{ bench.load_ff }}f
c{{ name }}_qb {{ qb }} 0 {{ bench.load_ff }}f
{% endmacro %}
