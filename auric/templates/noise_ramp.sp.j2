* comparator noise, slow ramp across the upper trip point
{# Rendered by auric.noise into its run folder #}
{% import "harness.j2" as harness with context %}
{% set period = bench.period_ns %}
{% set change = clock.clkl.fall - 1.0 %}
{% set strobe = clock.clkl.fall - 0.05 %}
{% set end = cycles | length * period + 1.0 %}
{{ header }}
.option klu
.include {{ cell }}

{{ harness.supplies() }}
{{ harness.clocks() }}
* differential input, one value a cycle, changed while the SR latch holds
vramp ramp 0 pwl(0 {{ '%.9f' % cycles[0].input }}
{% for cycle in cycles[1:] %}
{% set t = loop.index0 * period + change %}
+ {{ '%.3f' % t }}n {{ '%.9f' % cycles[loop.index0].input }} {{ '%.3f' % (t + bench.edge_ns) }}n {{ '%.9f' % cycle.input }}
{% endfor %}
+ )
{% if injected %}
* injected input noise, one value a cycle
vinjected injected 0 pwl(0 {{ '%.9f' % injected[0] }}
{% for value in injected[1:] %}
{% set t = loop.index0 * period + change %}
+ {{ '%.3f' % t }}n {{ '%.9f' % injected[loop.index0] }} {{ '%.3f' % (t + bench.edge_ns) }}n {{ '%.9f' % value }}
{% endfor %}
+ )
{% else %}
vinjected injected 0 0
{% endif %}
bupper_inp upper_inp 0 v = v(vcm) + (v(ramp) + v(injected)) / 2
bupper_inn upper_inn 0 v = v(vcm) - (v(ramp) + v(injected)) / 2
{{ harness.cell("upper", "upper_inp", "upper_inn") }}
.tran {{ step_ps }}p {{ '%.3f' % end }}n 0 {{ step_ps }}p

* each decision as the SR latch holds it at the end of its cycle, and the latch outputs before reset
{% for cycle in cycles %}
{% if cycle.measured %}
{% set k = loop.index0 %}
.meas tran q{{ k }} find v(upper_q) at={{ '%.3f' % ((k + 1) * period) }}n
.meas tran qb{{ k }} find v(upper_qb) at={{ '%.3f' % ((k + 1) * period) }}n
.meas tran op{{ k }} find v(xupper.{{ probes.op }}) at={{ '%.3f' % (k * period + strobe) }}n
.meas tran on{{ k }} find v(xupper.{{ probes.on }}) at={{ '%.3f' % (k * period + strobe) }}n
{% endif %}
{% endfor %}

.end
