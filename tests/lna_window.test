source [file join [file dirname [file normalize [info script]]] support.tcl]

# A made-up response that holds from 3 nH to 500 nH, swept just outside and just inside each edge
proc response {values {low 3} {high 500}} {
    lmap value $values {
        list $value [expr {$value >= $low && $value <= $high ? "pass" : "fail"}]
    }
}
set sweep {1 2 2.999 3.001 10 50 100 499.9 500.1 1000 2000}

# Window
test lna_window-1.1 {a known window gives its edges and the failing L outside them} -body {
    ::solvind::lna::l_window [response $sweep]
} -result {low 3.001 high 499.9 below 2.999 above 500.1}

test lna_window-1.2 {the same response with L falling gives the same window} -body {
    ::solvind::lna::l_window [lreverse [response $sweep]]
} -result {low 3.001 high 499.9 below 2.999 above 500.1}

test lna_window-1.3 {the same response out of order gives the same window} -body {
    set points [response $sweep]
    ::solvind::lna::l_window [concat [lrange $points 5 end] [lrange $points 0 4]]
} -result {low 3.001 high 499.9 below 2.999 above 500.1}

test lna_window-1.4 {a window that reaches the top of the sweep has nothing above it} -body {
    ::solvind::lna::l_window [response $sweep 3 5000]
} -result {low 3.001 high 2000 below 2.999 above {}}

test lna_window-1.5 {a window that reaches the bottom of the sweep has nothing below it} -body {
    ::solvind::lna::l_window [lreverse [response $sweep 0.5 500]]
} -result {low 1 high 499.9 below {} above 500.1}

test lna_window-1.6 {one passing L is a window of one point} -body {
    ::solvind::lna::l_window [response $sweep 40 60]
} -result {low 50 high 50 below 10 above 100}

# Refused
test lna_window-2.1 {a response with no passing L fails} -body {
    failure {::solvind::lna::l_window [response $sweep 2500 3000]}
} -result {no swept L passes, from 1 to 2000: there is no window}

test lna_window-2.2 {passing L in two runs fail with the L between them} -body {
    set points [response $sweep]
    failure {::solvind::lna::l_window [lreplace $points 5 5 {50 fail}]}
} -result {the passing L are not one run: 50 fail between 3.001 and 499.9}

test lna_window-2.3 {passing L in two runs fail in the other order too} -body {
    set points [response $sweep]
    failure {::solvind::lna::l_window [lreverse [lreplace $points 5 6 {50 fail} {100 fail}]]}
} -result {the passing L are not one run: 50, 100 fail between 3.001 and 499.9}

test lna_window-2.5 {points that are no list fail} -body {
    failure [list ::solvind::lna::l_window "\{1 pass"]
} -result "the L window's points are not a list: '\{1 pass'"

set garbled {
    2.4  {no points}                  {}                         {the L window has no swept points}
    2.6  {a point of three words}     {{1 pass} {2 pass now}}    {an L window point must be an L and pass or fail, not '2 pass now'}
    2.7  {a point of one word}        {{1 pass} 2}               {an L window point must be an L and pass or fail, not '2'}
    2.8  {an L that is text}          {{1 pass} {2n pass}}       {L '2n' of the L window is not a positive number}
    2.9  {an L of zero}               {{0 pass} {2 pass}}        {L '0' of the L window is not a positive number}
    2.10 {a negative L}               {{-1 fail} {2 pass}}       {L '-1' of the L window is not a positive number}
    2.11 {a verdict other than pass}  {{1 pass} {2 ok}}          {L 2: 'ok' is neither pass nor fail}
    2.12 {an L given twice}           {{3 pass} {3.0 fail}}      {L 3.0 is given twice in the L window}
}
foreach {number title points expected} $garbled {
    test lna_window-$number "$title fails" -body {
        failure [list ::solvind::lna::l_window $points]
    } -match glob -result $expected
}

cleanupTests
