# OTA layout for SKY130, written by weyr layout from {{ source }} and {{ netlist }}
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ota.tcl
# Devices come from the kit's generators (magic::gencell); the rest is painted here.
# Lengths are in um; the cell and its devices are saved in the current folder.

namespace eval weyr {
    variable cells
    array set cells {}
}

# One generated cell for each distinct set of parameters.
proc weyr::generate {key device parameters} {
    variable cells
    box values 0 0 0 0
    magic::gencell sky130::$device weyr_probe {*}$parameters
    set cells($key) [instance list celldef weyr_probe]
    if {$cells($key) eq ""} {
        error "the generator made no cell for $device $parameters"
    }
    select cell weyr_probe
    delete
    select clear
}

# A device: its cell's origin at (x, y).
proc weyr::place {name key x y} {
    variable cells
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc weyr::fill {layer boxes} {
    foreach {x0 y0 x1 y1} $boxes {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        magic::paint $layer
    }
}

proc weyr::pin {name index layer x0 y0 x1 y1 class use} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    magic::label $name FreeSans 0.3um 0 0 0 c $layer
    magic::port make $index
    magic::port class $class
    magic::port use $use
}

proc weyr::draw {} {
    variable cells
    drc off
    load {{ cell }}
{% for key, device, parameters in cells %}
    weyr::generate {{ key }} {{ device }} { {{- parameters -}} }
{% endfor %}
{% for name, key, x, y in instances %}
    weyr::place {{ name }} {{ key }} {{ x }} {{ y }}
{% endfor %}
{% for layer, boxes in paint %}
    weyr::fill {{ layer }} {
{% for line in boxes %}
        {{ line }}
{% endfor %}
    }
{% endfor %}
{% for name, index, layer, box, class, use in ports %}
    weyr::pin {{ name }} {{ index }} {{ layer }} {{ box }} {{ class }} {{ use }}
{% endfor %}
    set names [list {{ cell }}]
    foreach key [lsort [array names cells]] {
        lappend names $cells($key)
    }
    writeall force {*}$names
}

if {[catch weyr::draw problem]} {
    puts "WEYR FAILED: $problem\n$::errorInfo"
} else {
    puts "WEYR DONE"
}
quit -noprompt
