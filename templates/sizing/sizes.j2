{#- a device's width and length as parameters in um, which alterparam changes between the sets of a batch #}
{%- macro size(key) -%}
w={{ "{" ~ key ~ "_w*1e-6}" }} l={{ "{" ~ key ~ "_l*1e-6}" }}
{%- endmacro -%}
{%- macro defaults(parameters) -%}
{%- for name, value in parameters.items() %}
.param {{ name }}={{ value }}
{%- endfor %}
{%- endmacro -%}
