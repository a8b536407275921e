{% macro number(value) %}{{ "%.6g" | format(value) }}{% endmacro %}
{% macro pick(values) %}{{ "{" }}{% for value in values %}size=={{ loop.index }} ? {{ number(value) }} : {% endfor %}sqrt(-1){{ "}" }}{% endmacro %}
* One-turn {{ metal }} loop of ls_trace: Grover's segment sum for L, DC and skin resistance as an R-L ladder.
* {{ metal }} from the kit's ITF: {{ number(thickness * 1e6) }} um thick, {{ number(sheet) }} ohm/sq.
* Each lead is {{ number(lead) }} um long from the port plane to the loop. The kit's deck reads only w, s, d and nr_r,
* so the lead length is the library's and the model assumes it.
* The model carries the drawn sizes below. Any other size selects no row, its values become NaN, and ngspice
* stops with an error. A stage that the fit leaves empty for a size is held at {{ number(short) }} ohm, because
* ngspice replaces a zero resistor.
*
*  w (um)   s (um)   d (um)   L (pH)   R at DC (ohm)   ladder against closed form, 5 to 25 GHz
{% for row in rows %}
*  {{ "%-8g" | format(row.w * 1e6) }} {{ "%-8g" | format(row.s * 1e6) }} {{ "%-8g" | format(row.d * 1e6) }} {{ "%-8.2f" | format(row.henries * 1e12) }} {{ "%-15.4f" | format(row.resistance) }} R {{ "%.1f" | format(row.misfit[0] * 100) }}%, L {{ "%.1f" | format(row.misfit[1] * 100) }}%
{% endfor %}

.subckt inductor LA LB SUB w={{ number(default.w) }} s={{ number(default.s) }} d={{ number(default.d) }} nr_r={{ turns }}
.param size={{ "{" }}{% for row in rows %}(nr_r=={{ turns }} && abs(w-{{ number(row.w) }})<1e-9 && abs(s-{{ number(row.s) }})<1e-9 && abs(d-{{ number(row.d) }})<1e-9) ? {{ loop.index }} : {% endfor %}0{{ "}" }}
R0 LA n1 {{ pick(rows | map(attribute="resistance")) }}
L0 n1 n2 {{ pick(rows | map(attribute="inductance")) }}
{% for stage in range(depth) %}
{% set right = "LB" if loop.last else "n" ~ (stage + 3) %}
R{{ stage + 1 }} n{{ stage + 2 }} {{ right }} {{ pick(rows | map(attribute="stages") | map(attribute=stage) | map(attribute=0)) }}
L{{ stage + 1 }} n{{ stage + 2 }} {{ right }} {{ pick(rows | map(attribute="stages") | map(attribute=stage) | map(attribute=1)) }}
{% endfor %}
.ends inductor
