* comparator noise, trip search without noise sources
{# Rendered by auric.noise into its run folder #}
{% import "harness.j2" as harness with context %}
{% set trip = (bench.vrefp - bench.vrefn) / 4 %}
{% set end = (bench.settle_cycles + decisions) * bench.period_ns %}
{% set level_at = (bench.settle_cycles + decisions - 1) * bench.period_ns + clock.clkl.rise %}
{{ header }}
.option klu
.include {{ cell }}

{{ harness.supplies() }}
{{ harness.clocks() }}
{{ harness.search_sources(decisions) }}
bupper_inp upper_inp 0 v = v(vcm) + ({{ trip }} + v(upper_offset)) / 2
bupper_inn upper_inn 0 v = v(vcm) - ({{ trip }} + v(upper_offset)) / 2
{{ harness.cell("upper", "upper_inp", "upper_inn") }}
{{ harness.search("upper") }}
.tran 10p {{ '%.3f' % end }}n 0 {{ bench.max_step_ps }}p

{{ harness.search_result("upper", decisions) }}
* top plates as the last searched decision starts
.meas tran xp_level find v(xupper.{{ probes.xp }}) at={{ '%.3f' % level_at }}n
.meas tran xn_level find v(xupper.{{ probes.xn }}) at={{ '%.3f' % level_at }}n

.end
