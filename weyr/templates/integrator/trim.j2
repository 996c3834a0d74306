{% for bit in trim_bits %}
vtrim{{ bit.index }} trim{{ bit.index }} vss {{ '{vdd}' if bit.on else '0' }}
vtrimb{{ bit.index }} trimb{{ bit.index }} vss {{ '0' if bit.on else '{vdd}' }}
{% endfor %}
