# {{ header }}

# Rows run from the bottom up, each with its well and its devices in the schematic's terms.
# A transistor is {instance type w l nf source drain gate} with w per finger, the resistor
# {instance resistor l left right}. Dummies have every terminal on the ground net.
set rows {
{%- for row in rows %}
    {{ row.name }} {{ row.well }} {
{%- for device in row.devices %}
        {{ device }}
{%- endfor %}
    }
{%- endfor %}
}
set ports {{ ports }}
set labels {{ labels }}
set ground {{ ground }}
set supply {{ supply }}

# The procedures come from the package's layout library, whose path cual sets.
source $env(CUAL_MAGIC_LIBRARY)

set plan [start_cell {{ cell }} $ground $supply]
place_rows plan $rows
plan_trunks plan
plan_ring plan
draw_stubs plan
draw_tracks plan
draw_trunks plan
draw_well plan
draw_substrate_ring plan
draw_tap_strips plan
draw_vias plan
draw_ports plan $ports
draw_labels plan $labels

puts "{{ cell }}: bounding box [bounding_box] nm"
gds write {{ cell }}
quit -noprompt
