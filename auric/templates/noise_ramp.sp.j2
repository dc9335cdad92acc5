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
* inputs, one differential value a cycle, changed while the SR latch holds
{% for name, sign in [("inp", 1), ("inn", -1)] %}
vupper_{{ name }} upper_{{ name }} 0 pwl(0 {{ '%.9f' % (bench.vcm + sign * levels[0] / 2) }}
{% for level in levels[1:] %}
{% set t = loop.index0 * period + change %}
+ {{ '%.3f' % t }}n {{ '%.9f' % (bench.vcm + sign * levels[loop.index0] / 2) }} {{ '%.3f' % (t + bench.edge_ns) }}n {{ '%.9f' % (bench.vcm + sign * level / 2) }}
{% endfor %}
+ )
{% endfor %}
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
