.subckt {{ cell }} {{ ports | join(' ') }}
.ends {{ cell }}
