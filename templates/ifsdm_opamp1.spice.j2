* ifsdm_opamp1: first integrator's opamp, written by jolif from templates/ifsdm_opamp1.spice.j2
.subckt ifsdm_opamp1 inp inn outp outn vcm ibias vdd vss
{%- for device in devices %}
{{ device.name }} {{ device.nodes | join(" ") }} {{ device.model }} {{ device.params }}
{%- endfor %}
.ends ifsdm_opamp1
