* estrim opamp bench: {{ bench }} at {{ corner.name }}
{{ preamble|default('') }}.temp {{ corner.temp }}
{{ corner.lib_lines(mismatch) }}
{{ opamp }}
.param vdd={{ corner.vdd }} vcm={{ corner.vdd / 2 }} ibias={{ ibias }}
vdd vdd 0 dc {vdd} ac {{ ac_vdd|default(0) }}
vss vss 0 dc 0 ac {{ ac_vss|default(0) }}
{{ bias|default('ib vdd ibias dc {ibias}') }}
{{ bias_cards|default('') }}
