* comparator noise, each source device alone at its operating point
{# Rendered by auric.noise into its run folder: the small-signal conductance and the kit's own drain noise of every device that gets a source #}
{{ header }}

{% for copy in copies %}
xcopy{{ copy.index }} cd{{ copy.index }} cg{{ copy.index }} cs{{ copy.index }} cb{{ copy.index }} {{ copy.model }} {{ copy.parameters }}
vcd{{ copy.index }} sd{{ copy.index }} 0 dc {{ '%.6f' % copy.drain }} ac 0
vsense{{ copy.index }} sd{{ copy.index }} cd{{ copy.index }} dc 0
vcg{{ copy.index }} cg{{ copy.index }} 0 dc {{ '%.6f' % copy.gate }} ac 0
vcs{{ copy.index }} cs{{ copy.index }} 0 dc {{ '%.6f' % copy.source }}
vcb{{ copy.index }} cb{{ copy.index }} 0 dc {{ '%.6f' % copy.body }}
hout{{ copy.index }} out{{ copy.index }} 0 vsense{{ copy.index }} 1
{% endfor %}

.control
op
{% for copy in copies %}
print @m.xcopy{{ copy.index }}.m{{ copy.model | lower }}[gm] @m.xcopy{{ copy.index }}.m{{ copy.model | lower }}[gds]
{% endfor %}
{% for copy in copies %}
noise v(out{{ copy.index }}) vcg{{ copy.index }} {{ sweep }}
setplot noise{{ 2 * loop.index0 + 1 }}
wrdata device_{{ copy.index }}.txt onoise_spectrum
{% endfor %}
{% for copy in copies %}
alter vcd{{ copy.index }} acmag=1
ac {{ conductance_sweep }}
print real(i(vsense{{ copy.index }}))
alter vcd{{ copy.index }} acmag=0
{% endfor %}
echo noise case done
.endc
.end
