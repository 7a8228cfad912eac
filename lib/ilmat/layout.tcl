# Layout driver

namespace eval ilmat::layout {}

# Write the sizes as a Tcl dict for the Magic script
proc ilmat::layout::sizes_text {sizing} {
    set text "# Sizes from [file tail [dict get $sizing file]]\n"
    append text "[list set variant [dict get $sizing variant]]\nset sizes {\n"
    dict for {name size} [dict get $sizing devices] {
        append text "    [list $name $size]\n"
    }
    append text "}\n"
    return $text
}

# Show a path from the project root where it lies inside the project
proc ilmat::layout::shown {path} {
    set root [ilmat::project_path]/
    set path [file normalize $path]
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# Draw DESIGN with Magic into OUT_DIR/DESIGN.gds
proc ilmat::layout::write {design sizing_path out_dir} {
    set sizing [ilmat::sizing::load $sizing_path $design]
    set script [ilmat::project_path lib ilmat layout $design.tcl]
    if {![file exists $script]} {
        ilmat::fail $sizing_path "Ilmat has no layout script for design $design"
    }
    set kit [dict get $sizing kit]
    set rcfile [file normalize [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]]
    if {![file exists $rcfile]} {
        ilmat::fail $rcfile "no such file, so Magic cannot load kit $kit"
    }
    set magic [auto_execok magic]
    if {$magic eq ""} {
        ilmat::fail [shown $script] "Magic is not on PATH"
    }

    # Remove the old result first, so a failed run leaves no GDS behind
    set target [file join $out_dir $design.gds]
    file delete -force $target
    set run [file join [file dirname $out_dir] layout_run]
    file delete -force $run
    file mkdir $run
    ilmat::write_file [file join $run sizes.tcl] [sizes_text $sizing]

    # Run Magic in the run folder
    set log [file join $run magic.log]
    set here [pwd]
    cd $run
    set status [catch {
        exec {*}$magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& magic.log
    } message options]
    cd $here

    # Judge the run by its log
    set text ""
    if {[file exists $log]} {
        set text [ilmat::read_file $log]
    }
    set where "see [shown $log]"
    if {[regexp -line {^LAYOUT-ERROR: (.*)$} $text -> problem]} {
        ilmat::fail $sizing_path "layout failed: $problem; $where"
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            ilmat::fail [shown $script] "Magic exited with status [lindex $code 2]; $where"
        }
        ilmat::fail [shown $script] "Magic did not run: [lindex [split $message \n] 0]"
    }
    set drawn [file join $run $design.gds]
    if {![string match "*LAYOUT-DONE*" $text] || ![file exists $drawn] || [file size $drawn] == 0} {
        ilmat::fail [shown $script] "Magic stopped before writing $design.gds; $where"
    }

    file mkdir $out_dir
    file rename -force $drawn $target
    if {[regexp -line {^LAYOUT-SIZE: (\S+) (\S+)$} $text -> width height]} {
        puts "ilmat layout $design: block $width um x $height um, no Magic DRC errors"
    }
    return $target
}
