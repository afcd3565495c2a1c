{#- One instance per finger, drain and source alternating, with each finger's junction geometry. -#}
{%- macro fets(prefix, fet, drain, gate, source, body) %}
{%- set ends = [drain, source] %}
{%- for sides in fet.fingers() %}
x{{ prefix }}{{ loop.index }} {{ ends[loop.index0 % 2] }} {{ gate }} {{ ends[(loop.index0 + 1) % 2] }} {{ body }} {{ fet.device.model }} w={{ fmt(fet.finger_w) }} l={{ fmt(fet.l) }} ad={{ fmt(sides[0][0]) }} pd={{ fmt(sides[0][1]) }} as={{ fmt(sides[1][0]) }} ps={{ fmt(sides[1][1]) }}
{%- endfor %}
{%- endmacro %}
