ls_trace model, impedance of one loop
.include {{ model }}
X1 one 0 0 inductor w={{ w }}u s={{ s }}u d={{ d }}u nr_r={{ turns }}
I1 0 one dc 0 ac 1
.control
{% for frequency in frequencies %}
ac lin 1 {{ frequency }} {{ frequency }}
let r{{ loop.index }} = real(v(one))
let x{{ loop.index }} = imag(v(one))
echo "r{{ loop.index }} = $&r{{ loop.index }}"
echo "x{{ loop.index }} = $&x{{ loop.index }}"
{% endfor %}
.endc
.end
