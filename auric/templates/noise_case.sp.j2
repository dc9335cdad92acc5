* comparator noise, {{ case }} case
{# Static case of the noise bench, rendered by auric.noise into its run folder #}
{{ header }}

* cell with a zero source at every candidate noise source
{% for line in cell %}
{{ line }}
{% endfor %}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc {{ bench.vcm }} ac 0
vrefp refp 0 dc {{ bench.vrefp }} ac 0
vrefn refn 0 dc {{ bench.vrefn }} ac 0
vinp inp 0 dc {{ '%.6f' % inputs.inp }} ac 0
vinn inn 0 dc {{ '%.6f' % inputs.inn }} ac 0
{% for name, high in clocks.items() %}
v{{ name }} {{ name }} 0 {{ '{vdd}' if high else 0 }}
{% endfor %}
{% for hold in holds %}
{% if hold.through %}
* {{ hold.net }} held at DC only, through an inductor that is open in the band
vhold_{{ hold.net }} hold_{{ hold.net }} 0 dc {{ hold.level }} ac 0
lhold_{{ hold.net }} hold_{{ hold.net }} {{ hold.node }} {{ hold.through }}
{% else %}
vhold_{{ hold.net }} {{ hold.node }} 0 dc {{ hold.level }} ac 0
{% endif %}
{% endfor %}
{% for line in extra %}
{{ line }}
{% endfor %}

.control
op
{% for chunk in op_vectors | batch(8) %}
print {{ chunk | join(' ') }}
{% endfor %}
{% if noise %}
noise {{ noise.output }} {{ noise.input }} {{ sweep }}
setplot noise1
wrdata {{ noise.file }} onoise_spectrum
{% endif %}
{% for run in ac_runs %}
{% for line in run.before | default([]) %}
{{ line }}
{% endfor %}
{% for name, magnitude, phase in run.sources %}
alter {{ name }} acmag={{ magnitude }}
{% if phase %}
alter {{ name }} acphase={{ phase }}
{% endif %}
{% endfor %}
ac {{ run.sweep }}
wrdata {{ run.file }} {{ run.vectors | join(' ') }}
{% for name, magnitude, phase in run.sources %}
alter {{ name }} acmag=0
{% if phase %}
alter {{ name }} acphase=0
{% endif %}
{% endfor %}
{% endfor %}
echo noise case done
.endc
.end
