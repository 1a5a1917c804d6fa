namespace eval model {
    variable cells 256

    # The model's parameter file, in this order
    variable names {
        t_clk_wl_ns t_wl_sae_ns t_sae_q_ns t_header_ns t_vddp_ns t_precharge_ns
        v_retention_v i_cell_na i_header_off_na i_always_on_na
    }

    # A difference of supply currents below this is taken as zero, not as a negative current.
    variable current_floor_na 1e-3

    # Last line of a finished model run
    variable ending "model bench: done"
}

# BLOCK FIGURES
# The three block runs' logs give the model's parameters. A stage time outside (0, 20) ns, a
# retention voltage outside (0, 1.5) V or a negative current means a broken run.
proc model::parameters {timing sleep wake} {
    variable cells
    variable current_floor_na
    set figures [dict merge \
        [spiceread::figures $timing {t_clk_wl_ns t_wl_sae_ns t_sae_q_ns}] \
        [spiceread::figures $wake {t_header_ns t_vddp_ns t_precharge_ns}] \
        [spiceread::figures $sleep {v_retention_v i_array_na i_header_off_na i_always_on_na}]]

    foreach name {t_clk_wl_ns t_wl_sae_ns t_sae_q_ns t_header_ns t_vddp_ns t_precharge_ns} {
        set value [dict get $figures $name]
        if {$value <= 0 || $value >= 20} {
            error "model: $name is $value ns, outside 0 to 20 ns"
        }
    }
    set retention [dict get $figures v_retention_v]
    if {$retention <= 0 || $retention >= 1.5} {
        error "model: v_retention_v is $retention V, outside 0 to 1.5 V"
    }
    foreach name {i_array_na i_header_off_na i_always_on_na} {
        set value [dict get $figures $name]
        if {$value < -$current_floor_na} {
            error "model: $name is $value nA, a negative current"
        }
        dict set figures $name [expr {max($value, 0.0)}]
    }

    dict set figures i_cell_na [expr {[dict get $figures i_array_na] / $cells}]
    dict unset figures i_array_na
    return $figures
}

proc model::write_parameters {path parameters} {
    variable names
    set channel [open $path w]
    foreach name $names {
        puts $channel "$name [dict get $parameters $name]"
    }
    close $channel
}

# MODEL RUN
# Lines "PREFIX: name = number" of the Icarus run, which must have reached its ending line
proc model::printed {path prefix names} {
    variable ending
    set found {}
    set complete 0
    foreach line [spiceread::Lines $path] {
        if {[regexp {^(FATAL|ERROR)} $line]} {
            error "model: $path: $line"
        }
        if {$line eq $ending} {
            set complete 1
        }
        if {![regexp "^[string map {. \\.} $prefix]: (\\S+) = (\\S+)\$" $line -> name value]} {
            continue
        }
        if {![spiceread::IsNumber $value]} {
            error "model: $path: $name is '$value', not a number"
        }
        dict set found $name [expr {double($value)}]
    }
    if {!$complete} {
        error "model: $path: no line '$ending', the run did not finish"
    }
    set figures {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "model: $path: no line '$prefix: $name = number'"
        }
        dict set figures $name [dict get $found $name]
    }
    return $figures
}

# AGREEMENT
proc model::error_pct {model reference} {
    foreach value [list $model $reference] {
        if {![spiceread::IsNumber $value] || $value <= 0} {
            error "model: access time '$value' is not a positive number"
        }
    }
    return [expr {100.0 * abs($model - $reference) / $reference}]
}
