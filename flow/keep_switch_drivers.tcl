# Mark the buffer on every switch output dont_touch, and its port net too, so that later
# repairs neither resize the buffer nor add another after it.
set switch_port {^(res|zf|hold|cc|clamp|fo1|store|sample_p2|sample_p1|hold_pos|hold_neg|(xtop|ytop|xin|yo1|zmove)\[[0-9]+\])$}
set kept 0
foreach bterm [[ord::get_db_block] getBTerms] {
    set name [$bterm getName]
    if {![regexp $switch_port $name]} continue
    set net [$bterm getNet]
    set driver ""
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { set driver [$iterm getInst] }
    }
    if {$driver eq "" || [[$driver getMaster] getName] ne "sg13g2_buf_2"} {
        utl::error FLW 1 "switch output $name is not driven by an sg13g2_buf_2"
    }
    $driver setDoNotTouch 1
    $net setDoNotTouch 1
    incr kept
}
if {$kept != 35} {
    utl::error FLW 2 "found $kept switch outputs, expected 35"
}
puts "kept $kept switch output buffers"
