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
{% macro search_sources(decisions=14, window=0.1) %}
{% set first = bench.settle_cycles %}
{% set edge = bench.edge_ns %}
{# The input moves 2.8 ns after clkl rises, while the SR latch holds q and the input switches are open. #}
{% set start = clock.clkl.fall - 1.0 %}
{% set flat = 0.8 - edge %}
* search updates: unit gate and halving step, one pulse per decision
vsearch_gate search_gate 0 pwl(0 0
{% for k in range(decisions) %}
{% set t = (first + k) * bench.period_ns + start %}
+ {{ '%.3f' % t }}n 0 {{ '%.3f' % (t + edge) }}n 1 {{ '%.3f' % (t + edge + flat) }}n 1 {{ '%.3f' % (t + 2 * edge + flat) }}n 0
{% endfor %}
+ )
vsearch_step search_step 0 pwl(0 0
{% for k in range(decisions) %}
{% set t = (first + k) * bench.period_ns + start %}
{% set step = window / 2 ** (k + 1) %}
+ {{ '%.3f' % t }}n 0 {{ '%.3f' % (t + edge) }}n {{ '%.10g' % step }} {{ '%.3f' % (t + edge + flat) }}n {{ '%.10g' % step }} {{ '%.3f' % (t + 2 * edge + flat) }}n 0
{% endfor %}
+ )
{% endmacro %}
{% macro search(name) %}
{# Each gate pulse has an area of 0.8 ns, so 1.25 mA into 1 pF moves a node by 1 V per unit of gate. #}
* {{ name }} search: offset from the nominal trip, and counts of high and low decisions
b{{ name }}_search 0 {{ name }}_offset i = 1.25m * v(search_step) * (v({{ name }}_q) > v({{ name }}_qb) ? -1 : 1)
c{{ name }}_offset {{ name }}_offset 0 1p
r{{ name }}_offset {{ name }}_offset 0 1T
b{{ name }}_highs 0 {{ name }}_highs i = 1.25m * v(search_gate) * (v({{ name }}_q) > v({{ name }}_qb) ? 1 : 0)
c{{ name }}_highs {{ name }}_highs 0 1p
r{{ name }}_highs {{ name }}_highs 0 1T
b{{ name }}_lows 0 {{ name }}_lows i = 1.25m * v(search_gate) * (v({{ name }}_q) > v({{ name }}_qb) ? 0 : 1)
c{{ name }}_lows {{ name }}_lows 0 1p
r{{ name }}_lows {{ name }}_lows 0 1T
{% endmacro %}
{% macro search_result(name, decisions=14) %}
{% set end = (bench.settle_cycles + decisions) * bench.period_ns %}
.meas tran {{ name }}_offset find v({{ name }}_offset) at={{ '%.3f' % end }}n
.meas tran {{ name }}_turned_down when v({{ name }}_highs)=0.5 rise=1
.meas tran {{ name }}_turned_up when v({{ name }}_lows)=0.5 rise=1
{% endmacro %}
