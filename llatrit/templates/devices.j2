{# A series stack of s gates is s elements from the source up, joined by the device's inner nodes. -#}
{% macro instances(d) -%}
{% set nodes = [d.source] + d.inner_nodes + [d.drain] -%}
{% for index in range(1, d.stack + 1) -%}
x{{ d.name|lower }}{% if d.stack > 1 %}_{{ index }}{% endif %} {{ nodes[index] }} {{ d.gate }} {{ nodes[index - 1] }} {{ d.body }} {{ d.model }} w={{ "%.3f"|format(d.w) }}u l={{ "%.3f"|format(d.l) }}u ng={{ d.ng }}
{% endfor -%}
{% endmacro %}
