{#- Models and cells for a sizing run; a sign-off bench leaves both out, since signoff supplies them. #}
{% macro setup(libraries, temp, cells) -%}
{%- for line in libraries %}
{{ line }}
{%- endfor %}
{%- if libraries %}
.temp {{ temp }}
{%- endif %}
.option klu
{%- if cells %}
{{ cells }}
{%- endif %}
{%- endmacro %}
