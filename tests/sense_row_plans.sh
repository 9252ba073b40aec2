#!/bin/sh
# Draws ml_sense, and a stack of it, at the corners of the row plan it must fit, and checks
# both with DRC and LVS. Run from the project's root.
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
root=$(pwd)
failed=0

# draws a copy of draw.tcl with the given row pitch, nwell_y and ml_y into build/sense_plans/NAME
draw_plan() {
    dir=build/sense_plans/$name
    rm -rf "$dir" && mkdir -p "$dir"
    sed -e "s/^set ::row_pitch .*/set ::row_pitch $1/" -e "s/^set ::nwell_y .*/set ::nwell_y $2/" \
        -e "s/^set ::ml_y .*/set ::ml_y $3/" layout/draw.tcl > "$dir/draw.tcl"
    (cd "$dir" && DRAW_CELLS=ml_sense magic -dnull -noconsole -rcfile "$MAGICRC" \
        "$root/tests/cases/sense_stack.tcl" > draw.log 2>&1)
}

# Plans near the via stack's own position follow the corners, because ML's via2 then
# meets the keeper jumper.
for plan in "7.5 3.0 2.625" "7.5 3.0 4.875" "7.5 4.5 2.625" "7.5 4.5 4.875" \
        "10.5 4.2 3.675" "10.5 4.2 6.825" "10.5 6.3 3.675" "10.5 6.3 6.825" \
        "9.0 4.2 4.5" "9.0 4.2 4.7" "9.0 4.2 4.85" "9.0 4.2 4.95" "9.0 4.2 5.05" "9.0 4.2 5.25"; do
    set -- $plan
    name="p$1_w$2_ml$3"
    if ! draw_plan "$@"; then
        echo "$name: drawing failed, see $dir/draw.log"
        failed=1
    elif signoff run tests/cases/sense_plans.toml -D plan="$name" --only drc,lvs > "$dir/signoff.log" 2>&1 \
            && grep -q "^PASS  drc" "$dir/signoff.log" && grep -q "^PASS  lvs" "$dir/signoff.log"; then
        echo "$name: DRC and LVS clean"
    else
        echo "$name: failed, see $dir/signoff.log"
        failed=1
    fi
done

# a well edge too high for the sense must stop the drawing
name=refused
if draw_plan 7.5 5.0 3.75 || ! grep -q "leaves no room" "$dir/draw.log"; then
    echo "refused: a well edge at 5.0 in a 7.5 um row was not refused"
    failed=1
else
    echo "refused: a well edge at 5.0 in a 7.5 um row is refused"
fi
exit $failed
