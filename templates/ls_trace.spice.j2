.subckt {{ cell }} {{ ports | join(" ") }}
XL1 {{ ports | join(" ") }} {{ substrate }} {{ model }} w={{ w }}u s={{ s }}u d={{ d }}u nr_r={{ turns }}
.ends {{ cell }}
