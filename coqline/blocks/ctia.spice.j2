* ctia on {{ kit.name }}, written by coqline from its sizing, not from the layout
{% macro mos(name, d, g, s, b, device) -%}
{% set junction = device.junctions(kit) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ '%g' % device.w }} l={{ '%g' % device.l }} m={{ device.m }} ad={{ '%g' % junction.ad }} as={{ '%g' % junction.as_ }} pd={{ '%g' % junction.pd }} ps={{ '%g' % junction.ps }}
{%- endmacro %}
{% macro cap(name, top, bottom, c) -%}
X{{ name }} {{ top }} {{ bottom }} {{ mim }} w={{ '%g' % c.side }} l={{ '%g' % c.side }} m={{ c.m }}
{%- endmacro %}
{% macro res(name, a, b, r) -%}
{% for index in range(r.segments) -%}
X{{ name }}_{{ index }} {{ a if index == 0 else name ~ '_' ~ index }} {{ b if index == r.segments - 1 else name ~ '_' ~ (index + 1) }} VSS {{ poly }} w={{ '%g' % r.w }} l={{ '%g' % r.l }} m={{ r.m }}
{% endfor -%}
{%- endmacro %}
.subckt ctia IN OUT HG TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS

* reference and filtered bias lines
{{ mos('MB0', 'IBIAS', 'IBIAS', 'VSS', 'VSS', s.ref) }}
{{ res('RNB', 'IBIAS', 'NB', s.bias_filter) }}
{{ cap('CNB', 'NB', 'VSS', s.bias_cap) }}
{{ mos('MBP', 'PD', 'NB', 'VSS', 'VSS', s.ref_p_sink) }}
{{ mos('MPD', 'PD', 'PD', 'VDD', 'VDD', s.ref_p) }}
{{ res('RPB', 'PD', 'PB', s.bias_filter) }}
{{ cap('CPB', 'VDD', 'PB', s.bias_cap) }}
{{ mos('MCS', 'VCAS', 'PB', 'VDD', 'VDD', s.cascode_source) }}
{{ mos('MCB', 'VCAS', 'VCAS', 'VSS', 'VSS', s.cascode_bias) }}
{{ cap('CCAS', 'VCAS', 'VSS', s.bias_cap) }}

* input stage: current-reuse pair with an NMOS cascode
{{ mos('MN1', 'XC', 'IN', 'VSS', 'VSS', s.input_n) }}
{{ mos('MNC', 'X', 'VCAS', 'XC', 'VSS', s.cascode) }}
{{ mos('MP1', 'X', 'PG', 'VDD', 'VDD', s.input_p) }}
{{ cap('CC1', 'IN', 'PG', s.coupling) }}
{{ res('RB1', 'PG', 'VB1', s.gate_bias) }}

* stack replica, its drain servoed to the first-stage output
{{ mos('MRP', 'RM', 'VB1', 'VDD', 'VDD', s.replica_p) }}
{{ mos('MRN', 'RM', 'NB', 'VSS', 'VSS', s.replica_sink) }}
{{ res('RXF', 'X', 'XF', s.servo_filter) }}
{{ cap('CXF', 'XF', 'VSS', s.servo_cap) }}
{{ mos('MS1', 'SD', 'RM', 'ST', 'VSS', s.servo_pair) }}
{{ mos('MS2', 'VB1', 'XF', 'ST', 'VSS', s.servo_pair) }}
{{ mos('MS3', 'SD', 'SD', 'VDD', 'VDD', s.servo_load) }}
{{ mos('MS4', 'VB1', 'SD', 'VDD', 'VDD', s.servo_load) }}
{{ mos('MST', 'ST', 'NB', 'VSS', 'VSS', s.servo_tail) }}
{{ cap('CB1', 'VDD', 'VB1', s.servo_comp) }}

* second stage with indirect compensation into the cascode node
{{ mos('MN2', 'Y', 'X', 'VSS', 'VSS', s.second_n) }}
{{ mos('MP2', 'Y', 'PB', 'VDD', 'VDD', s.second_load) }}
{{ cap('CCOMP', 'YZ', 'XC', s.compensation) }}
{{ res('RZ', 'Y', 'YZ', s.compensation_resistor) }}

* class-A output stage into C_H and the feedback network
{{ mos('MP3', 'PRE', 'Y', 'VDD', 'VDD', s.output_p) }}
{{ mos('MN3', 'PRE', 'NB', 'VSS', 'VSS', s.output_sink) }}

* feedback: C_F unit, the group behind its switch, R_F
{{ cap('CF1', 'IN', 'PRE', s.feedback_unit) }}
{{ cap('CF30', 'GRP', 'PRE', s.feedback_group) }}
{{ mos('MSW', 'GRP', 'HGB', 'IN', 'VSS', s.group_switch) }}
{{ mos('MSH', 'GRP', 'HG', 'PRE', 'VSS', s.shunt_switch) }}
{{ mos('MIP', 'HGB', 'HG', 'VDD', 'VDD', s.inverter_p) }}
{{ mos('MIN', 'HGB', 'HG', 'VSS', 'VSS', s.inverter_n) }}
{{ res('RF', 'IN', 'PRE', s.feedback_resistor) }}

* shaper: C_H into SH, R_H back to VB2, which is VSS on this kit; an NMOS in series with R_H's fixed section, gate
* on VDD, rises with temperature where the res_xhigh_po bodies fall
{{ cap('CH', 'PRE', 'SH', s.shaper_cap) }}
{{ shaper_resistor }}

* A2's bias: a constant-gm loop whose resistor matches RO, so gm_A2 follows 1 / RO over process, and gm_A2 x RO
* stays within -12.5 % and +7 % of its 27 C value from -40 to 85 C at tt
{{ mos('MGA', 'GG', 'GG', 'VDD', 'VDD', s.gm_unit) }}
{{ mos('MGB', 'GN', 'GG', 'GS', 'VDD', s.gm_wide) }}
{{ res('RG', 'VDD', 'GS', s.gm_resistor) }}
{{ mos('MGN1', 'GN', 'GN', 'VSS', 'VSS', s.gm_sink) }}
{{ mos('MGN2', 'GG', 'GN', 'VSS', 'VSS', s.gm_sink) }}
{{ res('RGT', 'GG', 'GT', s.bias_filter) }}
{{ cap('CGT', 'VDD', 'GT', s.bias_cap) }}

* start-up: SU stays high until the loop's NMOS carry current, and pulls GG down meanwhile
{{ mos('MSU1', 'SU', 'VSS', 'VDD', 'VDD', s.start_pull) }}
{{ mos('MSU2', 'SU', 'GN', 'VSS', 'VSS', s.start_sense) }}
{{ mos('MSU3', 'GG', 'SU', 'VSS', 'VSS', s.start_kick) }}

* A2: PMOS pair, SH against VB2
{{ mos('MA1', 'D1', 'SH', 'TA', 'VDD', s.a2_pair) }}
{{ mos('MA2', 'N1', 'VSS', 'TA', 'VDD', s.a2_pair) }}
{{ mos('MAT', 'TA', 'GT', 'VDD', 'VDD', s.a2_tail) }}
{{ mos('MAL1', 'D1', 'D1', 'VSS', 'VSS', s.a2_load) }}
{{ mos('MAL2', 'N1', 'D1', 'VSS', 'VSS', s.a2_load) }}

* pole pair: push-pull transimpedance stage from N1 to OUT, MO2's gate AC-coupled from N1 and biased from PB
{{ mos('MO1', 'OUT', 'N1', 'VSS', 'VSS', s.buffer_n) }}
{{ mos('MO2', 'OUT', 'PO', 'VDD', 'VDD', s.buffer_p) }}
{{ cap('CO3', 'N1', 'PO', s.push_cap) }}
{{ res('RO3', 'PB', 'PO', s.push_bias) }}
{{ res('RO', 'OUT', 'N1', s.buffer_feedback) }}
{{ cap('CO1', 'N1', 'VSS', s.pole_cap) }}

* the pole pair follows the trim: each TRIM bit low hangs its share of N1's capacitance on VDD through a PMOS
{% for bit in range(4) %}
{{ cap('CT' ~ bit, 'N1', 'NT' ~ bit, s.pole_trim[bit]) }}
{{ mos('MT' ~ bit, 'NT' ~ bit, 'TRIM' ~ bit, 'VDD', 'VDD', s.pole_switch[bit]) }}
{{ res('RT' ~ bit, 'NT' ~ bit, 'VDD', s.pole_bleed) }}
{% endfor %}
{{ cap('CO2', 'OUT', 'VSS', s.output_cap) }}
.ends ctia
