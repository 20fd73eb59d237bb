package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# hold, 10% of the supply from each rail
test judge-held-high {a high line 0.11 V down is held} {
    adi::judge::held 1 1.09 0.11 1.2
} 1
test judge-held-high-past {a high line 0.13 V down is lost} {
    adi::judge::held 1 1.07 0.0 1.2
} 0
test judge-held-complement-past {a complement 0.13 V up is lost} {
    adi::judge::held 1 1.2 0.13 1.2
} 0
test judge-held-low {a low line 0.11 V up is held} {
    adi::judge::held 0 0.11 1.09 1.2
} 1
test judge-held-low-past {a low line 0.13 V up is lost} {
    adi::judge::held 0 0.13 1.2 1.2
} 0
test judge-held-garbled {a garbled level fails} {
    catch {adi::judge::held 1 1.2V 0 1.2} message
    set message
} {adi: judge: not a number: '1.2V'}

# release, 1.1 times the loss and 95% of the swing
test judge-released {1.1 times the loss at full swing passes} {
    adi::judge::released 1.1 100
} 1
test judge-released-loss-past {1.101 times the loss is a fight} {
    adi::judge::released 1.101 100
} 0
test judge-released-swing {95% of the swing passes} {
    adi::judge::released 1.0 95.0
} 1
test judge-released-swing-past {94.9% of the swing fails} {
    adi::judge::released 1.0 94.9
} 0
test judge-released-missing {a missing figure fails} {
    catch {adi::judge::released "" 100} message
    set message
} {adi: judge: not a number: ''}

cleanupTests
