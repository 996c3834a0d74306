* gm/ID sweep of {{ devices | join(", ") }} at {{ corner.name }}
* written by weyr tables
.lib {{ library }} {{ section }}
.temp {{ corner.temp }}

* nmos terminals; every pmos terminal mirrors its nmos twin
vgs g 0 0 ac 1
vds dn 0 0
vsb bn 0 0
egp gp 0 g 0 -1
edp dpx 0 dn 0 -1
vdp dpx dp 0
ebp bp 0 bn 0 -1

{% for device in instances %}
{{ device.name }} {{ "dp gp 0 bp" if device.pmos else "dn g 0 bn" }} sky130_fd_pr__{{ device.model }} w={{ device.width }} l={{ device.length }}
{% endfor %}

* drain noise of every device, 1 V per A
hn out mid vds 1
hp mid 0 vdp 1

.control
* ngspice runs two OpenMP threads unless told, and they stall each other when runs share the cores
set num_threads=1
set appendwrite
{% for line in saves %}
save {{ line }}
{% endfor %}
foreach vsb_value {{ grid_vsb }}
  alter vsb dc = -$vsb_value
  dc vgs 0 {{ vgs_max }} {{ grid.vgs_step }} vds 0 {{ vds_max }} {{ grid.vds_step }}
  write dc.raw
  destroy all
end

{% if noise_vds %}
* the saves would cut the noise contributions out of the noise plots
delete all
foreach vsb_value {{ grid_vsb }}
  alter vsb dc = -$vsb_value
  foreach vds_value {{ noise_vds }}
    alter vds dc = $vds_value
    foreach vgs_value {{ vgs_points }}
      alter vgs dc = $vgs_value
      noise v(out) vgs lin 2 1 {{ noise_frequency }} 1
      set integrated = $curplot
      setplot previous
      set spectrum = $curplot
      write noise.raw {{ noise_vectors }}
      destroy $spectrum $integrated
    end
  end
end
{% endif %}
quit
.endc

.end
