{#- the vtune grid of the tune bench, on which it judges the ends of the tuning range; the sizing flow tests
    those ends at the same grid points -#}
{%- set points = 25 -%}
{%- set vtune_low = 0.01 -%}
{%- set vtune_high = 0.25 -%}
{%- macro values() -%}
{% for step in range(points) %} {{ "%.4g" | format(vtune_low * (vtune_high / vtune_low) ** (step / (points - 1))) }}{% endfor %}
{%- endmacro -%}
